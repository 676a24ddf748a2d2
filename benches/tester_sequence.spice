* Radial-trip tester sequence: key, code 00 forced, rising ramps with swap 0 and 1, exit, then a direct sweep

* controller, 50 MHz clock, sdi changes on falling edges
* Key 8'hA7 from 200 ns. Test-mode frames then start at 360 ns + k x 160 ns, so
* the command 8'h2C (swap 1, code 00) is frame 11 at 2.12 us and the exit 8'hA8
* is frame 23 at 4.04 us. sdi is low in between, which frames no command.
vclk clk 0 pulse(0 {vddl} 10n 0.5n 0.5n 9.5n 20n)
vrst rst_n 0 pwl(0 0 95n 0 95.5n {vddl})
vsdi sdi 0 pwl(0 0
+ 200n 0 200.5n {vddl} 220n {vddl} 220.5n 0 240n 0 240.5n {vddl} 260n {vddl} 260.5n 0
+ 300n 0 300.5n {vddl} 360n {vddl} 360.5n 0
+ 2160n 0 2160.5n {vddl} 2180n {vddl} 2180.5n 0 2200n 0 2200.5n {vddl} 2240n {vddl} 2240.5n 0
+ 4040n 0 4040.5n {vddl} 4060n {vddl} 4060.5n 0 4080n 0 4080.5n {vddl} 4100n {vddl} 4100.5n 0
+ 4120n 0 4120.5n {vddl} 4140n {vddl} 4140.5n 0)
vhi0 hyst_in0 0 0
vhi1 hyst_in1 0 0
xctrl clk rst_n sdi hyst_in0 hyst_in1 hyst0 hyst1 swap test_mode vddl 0 ctrl_digital

* ramps of 20 mV/us: rising with swap 0, rising with swap 1, then up and down in normal mode
vd d 0 pwl(0 -15m 0.5u -15m 2u 15m 2.05u -15m 2.5u -15m 4u 15m 4.3u 15m 4.5u -15m
+ 6u 15m 7.5u -15m 7.6u -15m)

* differential input d at vdda/2, each side through 1 kohm
ecm cmn 0 vdda 0 0.5
ep srcp cmn d 0 0.5
en srcn cmn d 0 -0.5
rsp srcp inp 1k
rsn srcn inn 1k
