# Radial-trip

Radial-trip is a continuous-time comparator IP with programmable hysteresis and a production test
mode, for a microcontroller on IHP SG13G2. It resolves 10 mV anywhere in its rail-to-rail input
range within 12 ns, runs on sg13_hv MOS from 3.0 to 3.6 V over -40 to 105 C, and takes a 10 uA
bias current from outside. Its control logic runs on a 1.08 to 1.32 V supply.

The signal path is three preamplifiers and a regenerative output stage. The second preamplifier
sets the hysteresis by the ratio of its cross-coupled PMOS loads to its diode-connected ones, and
a 2-bit code picks that ratio. A small SystemVerilog controller passes the code from the
microcontroller. After an 8-bit key on a serial pin it enters a test mode that forces the code and
swaps the inputs, so a tester can take the offset as half the difference of the swapped trip
points. Level shifters carry the three control bits into the analog domain.

```
 vddl domain                                   vdda domain
 clk rst_n sdi hyst_in[1:0]
        |
     [ctrl] --hyst[1:0], swap--> [lshift] x3 --> c0 c0b c1 c1b s sb
                                                  |        |
 inp --+                                          |        |
       | [swap] --vp/vn--> [pre1] --o1p/o1n--> [pre2] --o2p/o2n--> [pre3] --o3p/o3n--> [outstage] --> out
 inn --+                   \______ pre12 (drawn together) _____/                           (200 fF)
 ibias (10 uA) --> [bias] --> nbias nsw ncas pbias psw pcas to every stage
```

This is a first cut. Every block is on transistors and the whole circuit is simulated with the
controller acting, but nothing is drawn yet, and the Verilog-A model, the controller's flow and
the planted faults are still to come (see `signoff/pending`).

## Results

Figures from the `signoff run signoff/radial_trip.toml` of 2026-12-24, on the schematic with
estimated wire loads (no layout is extracted yet). Offset and test-mode agreement are over 30
fixed-seed mismatch samples. The noise figure is a small-signal `.noise` estimate.

| Row | Limit | Value | Where | Netlist |
|---|---|---|---|---|
| function_tt, function | 0 wrong or late decisions | 0 | every corner | schematic |
| delay | at most 12 ns | 8.21 ns | ss_hot | schematic |
| delay_stretch | at most 6 ns (stretch) | 8.21 ns, missed | ss_hot | schematic |
| decide_cm_low, _mid, _high | 0 wrong decisions | 0 | every corner | schematic |
| hys00 | below 3 mV | 0.41 mV | ss_hot | schematic |
| hys11_tt | 40 to 80 mV | 66.7 mV | tt | schematic |
| hys11 | 25 to 130 mV | 66.7 to 79.4 mV | tt to ff_hot | schematic |
| hys_rise | at least 1 mV | 8.27 mV | ss_hot | schematic |
| offset | within +-15 mV (mean +- 3 sigma) | -13.2 mV | ss_cold, 30 samples | schematic |
| noise | at most 250 uV | 138 uV | ss_hot | schematic |
| noise_stretch | at most 120 uV (stretch) | 138 uV, missed | ss_hot | schematic |
| iq | at most 500 uA | 460 uA | tt | schematic |
| testmode | at most 1 mV | 0.0001 mV | tt, 30 samples | schematic |
| cm_loop | at least 45 degrees | 68.9 degrees | ss_cold | schematic |
| startup | at most 10 us | 0 us | every corner | schematic |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0, 0 | logic simulation | RTL |
| model_delay, flow_setup, flow_hold, flow_drc | | not built yet | | |

The datasheet gives every corner.

## Ports of the core (`radial_trip`)

| Port | Direction | Domain | Function |
|---|---|---|---|
| vdda, vssa | supply | 3.0 to 3.6 V | analog supply and ground |
| vddl | supply | 1.08 to 1.32 V | logic side of the level shifters |
| ibias | input | vdda | 10 uA into the pin from a source tied to vdda |
| inp, inn | input | 0 to vdda | comparator inputs |
| hyst1, hyst0, swap | input | vddl | control bits from `ctrl` |
| out | output | vdda | high when inp - inn is above the upper trip point, drives 200 fF |

The controller (`rtl/ctrl.sv`) has clk, rst_n, sdi and hyst_in[1:0] as inputs and hyst[1:0],
swap and test_mode as registered outputs. Its key is 8'hA7, and in test mode a frame is a
command only when bits [6:3] are 4'b0101 (bits [1:0] code, bit 2 swap, bit 7 exit).

## Building and testing

```
make          # controller for d_cosim, then the function bench at typical
make test     # pytest cases of the measurement code, then signoff run on each configuration
```

`.ci/run` installs what the checks need (NumPy and pytest from Debian), runs `make test` and
prints `signoff/pending`. Longer sweeps are make targets whose output goes under `runs/`:
`make crossings` (hysteresis at the process, temperature and rsil crossings that the signoff
corners leave out, and a level shifter at sf with the lowest logic supply) and `make stress` (largest V_GS and V_DS of every hv device at the ff
corners). `make plots` redraws the datasheet plots from the last `make test`.

The checks need these tools on the machine: `signoff` (the project's sign-off command), ngspice
45 with d_cosim, Icarus Verilog 13, Verilator, GNU make, and the IHP SG13G2 kit under
`$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off. Until every open item
is built and met, `signoff run` ends in SIGNOFF OPEN, and `signoff/pending` lists what is open
and why.

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | one block a file, and the top `radial_trip.spice` |
| `benches/` | ngspice decks and their Python posts; the trip-point decks are written by `ramps.py` |
| `rtl/`, `tb/` | controller, its d_cosim wrapper, testbench and reset test |
| `radial_trip/` | measurement code: trip points, delay, the tester's offset |
| `tests/cases/` | pytest cases of the measurement code |
| `signoff/` | locked limits, the configuration and the pending list |
| `crossings/` | configuration of the crossing runs (outside CI) |
| `doc/` | datasheet, design review table, design notes, plots |
| `runs/` | recorded results of the longer sweeps |
