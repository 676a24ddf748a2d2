* Radial-trip tester sequence: key, code 00 forced, rising ramps with swap 0 and 1, exit, then a direct sweep

* controller
* The tester shifts the key and each command at 50 MHz (20 ns), sdi changing midway
* between rising edges. Over each ramp of test mode the clock slows to 5 MHz for the 8
* edges of one whole idle frame, so the controller is seen holding its forced state with
* clk running and sdi idle: high (frame FF) over the swap-0 ramp, low (frame 00) over the
* swap-1 ramp. Test mode counts its frames from the edge after the key, so the command
* and the exit each start a frame after those 8 edges.
*   key 8'hA7       rising edges 50 to 190 ns (test mode from 190 ns)
*   idle frame FF   300 to 1700 ns, on the swap-0 ramp
*   command 8'h2C   1830 to 1970 ns: swap 1, code 00
*   idle frame 00   2100 to 3500 ns, on the swap-1 ramp
*   exit 8'hA8      3630 to 3770 ns
*   normal mode     4000 to 6250 ns, 4 edges at 750 ns over the direct sweep
* The sources are in series and each gives only its own pulses (the last argument), so
* no clock edge cuts the time step outside them.
vclk_key clk clk1 pulse(0 {vddl} 50n 0.5n 0.5n 9.5n 20n 8)
vclk_idle0 clk1 clk2 pulse(0 {vddl} 300n 5n 5n 95n 200n 8)
vclk_cmd clk2 clk3 pulse(0 {vddl} 1830n 0.5n 0.5n 9.5n 20n 8)
vclk_idle1 clk3 clk4 pulse(0 {vddl} 2100n 5n 5n 95n 200n 8)
vclk_exit clk4 clk5 pulse(0 {vddl} 3630n 0.5n 0.5n 9.5n 20n 8)
vclk_normal clk5 0 pulse(0 {vddl} 4000n 5n 5n 370n 750n 4)
vrst rst_n 0 pwl(0 0 35n 0 35.5n {vddl})
vsdi sdi 0 pwl(0 0
+ 40n 0 40.5n {vddl} 60n {vddl} 60.5n 0 80n 0 80.5n {vddl} 100n {vddl} 100.5n 0 140n 0 140.5n {vddl}
+ 1820n {vddl} 1820.5n 0 1860n 0 1860.5n {vddl} 1880n {vddl} 1880.5n 0 1900n 0 1900.5n {vddl} 1940n {vddl} 1940.5n 0
+ 3620n 0 3620.5n {vddl} 3640n {vddl} 3640.5n 0 3660n 0 3660.5n {vddl} 3680n {vddl} 3680.5n 0
+ 3700n 0 3700.5n {vddl} 3720n {vddl} 3720.5n 0)
vhi0 hyst_in0 0 0
vhi1 hyst_in1 0 0
ven_in en_in 0 {vddl}
xctrl clk rst_n sdi hyst_in0 hyst_in1 en_in hyst0 hyst1 swap en_ctrl test_mode vddl 0 ctrl_digital

* The core's en comes from a kit buffer tied high, so the comparator is awake from the
* operating point on. The controller's en is 0 through reset, and the wake that followed
* cost a seventh of each sample's CPU time. The function bench takes en from the
* controller, and logic_bench holds en through test mode.
xben en vddl vddl 0 sg13g2_buf_1

* ramps of 20 mV/us from -15 to 15 mV: rising with swap 0 (0.25 to 1.75 us), rising with
* swap 1 (2.05 to 3.55 us), then down (3.85 to 5.35 us) and up (5.35 to 6.85 us) in normal
* mode. Between the first two, d returns to -15 mV before the command sets swap; the down
* ramp follows the exit, where out is high already.
vd d 0 pwl(0 -15m 0.25u -15m 1.75u 15m 1.8u -15m 2.05u -15m 3.55u 15m 3.85u 15m 5.35u -15m
+ 6.85u 15m 6.9u 15m)

* differential input d at vdda/2, each side through 1 kohm
ecm cmn 0 vdda 0 0.5
ep srcp cmn d 0 0.5
en srcn cmn d 0 -0.5
rsp srcp inp 1k
rsn srcn inn 1k
