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
points. Level shifters carry the four control bits into the analog domain.

An enable bit, en, switches the comparator off. With en low every stage's bias line is pulled
to its rail, so the core draws about 1 nA at tt and up to 76 nA at ff_hot (pre12 extracted,
`.ci/run` of 24b6b59), and out is held low. out is also held low while the bias is missing with
en high, for example during power-up or with the bias source off. After en rises the comparator
decides right within about 0.3 us.

The first preamplifier has an NMOS and a PMOS input pair. Near either rail one pair turns off,
and its current switch hands the tail back to the fold nodes where the pair drew it. One leg
of the switch sets a boost on the tail of the pair that stays on, so the first stage's gain,
and with it the hysteresis, holds across the input range, while the supply current stays
under 500 uA at every input common mode.

```
 vddl domain                                   vdda domain
 clk rst_n sdi hyst_in[1:0] en_in
        |
     [ctrl] --hyst[1:0], swap, en--> [lshift] x4 --> c0 c0b c1 c1b s sb e eb
                                                      |        |
 inp --+                                              |        |
       | [swap] --vp/vn--> [pre1] --o1p/o1n--> [pre2] --o2p/o2n--> [pre3] --o3p/o3n--> [outstage] --> out
 inn --+                   \______ pre12 (drawn together) _____/                     (hold, ready)  (200 fF)
 ibias (10 uA) --> [bias] --> nbias nsw ncas pbias psw pcas to every stage, switched by e
```

pre1 and pre2 are drawn together as one cell, pre12, by a layout script on the kit's PCells,
and every whole-circuit figure below is simulated with pre12 from its extracted layout. The
other blocks are still on their schematics with estimated wire loads. The controller is placed
and routed by the stock OpenROAD flow, and a Verilog-A model is fitted to the transistors at
each corner.

## Results

Figures from the `.ci/run` of 24b6b59 on a fresh clone (2026-12-26), which runs
`signoff run signoff/pre12.toml` and `signoff run signoff/radial_trip.toml`. The whole circuit
runs with pre12 extracted (with wire capacitance, its fingers merged into multi-finger
devices) and the other blocks on their schematics. Offset and test-mode agreement are over 30
fixed-seed mismatch samples. The noise figure is a small-signal `.noise` estimate. The
datasheet (`doc/datasheet.rst`) gives every corner. Both configurations ended in SIGNOFF PASS.
The whole `.ci/run` took 14.5 minutes of wall time and 92.8 CPU-minutes on this 8-core
machine, against 78.6 CPU-minutes for the same run of 0d82a6f, the main before pre1's
hand-over was redrawn, just before it. A second pair in the other order read 76.6 CPU-minutes
for the new circuit (607debd, the same circuit and benches) and 89.6 for 0d82a6f after it, so
in both pairs the later run was the slower, by 17 to 18%. Timed against each other in turn,
one offset sample deck of the new circuit took 1.02 times and the hyst_codes deck at tt 0.89
times as long as the old ones (medians of five and three pairs). The redrawn hand-over costs
about the same, and the machine's speed moves more than that between runs
(`runs/ci-cost`). The enable's own cost stays open in `signoff/pending` as ci_cost_enable. At
half this machine's speed today the run would take 75 to 95 minutes on 2 cores.

| Row | Limit | Value | Where | Source |
|---|---|---|---|---|
| function_tt, function | 0 wrong or late decisions | 0 | every corner | pre12 extracted |
| delay | at most 12 ns | 10.76 ns | ss_hot | pre12 extracted |
| delay_stretch | at most 6 ns (stretch) | 10.76 ns, missed | ss_hot | pre12 extracted |
| decide_cm_low, _mid, _high | 0 wrong decisions | 0 | every corner | pre12 extracted |
| hys00, hys00_tt (project row) | below 3 mV | 0.43 mV (0.37 at tt) | ss_hot | pre12 extracted |
| hys11_tt | 40 to 80 mV | 54.5 mV | tt | pre12 extracted |
| hys11 | 25 to 130 mV | 50.8 to 66.1 mV | ss_cold to ff_hot | pre12 extracted |
| hys_rise | at least 1 mV | 6.64 mV | ss_cold | pre12 extracted |
| hys_spread, hys_spread_tt (project rows) | at most 1.5 | 1.25 (1.18 at tt) | ff_cold | pre12 extracted |
| offset | within +-15 mV (mean +- 3 sigma) | 7.45 mV | ss_cold, 30 samples | pre12 extracted |
| offset_low (project row, 0.1 V) | within +-15 mV (mean +- 3 sigma) | 10.8 mV | tt, 30 samples | pre12 extracted |
| offset_high (project row, vdda - 0.1 V) | within +-15 mV (mean +- 3 sigma) | 10.2 mV | tt, 30 samples | pre12 extracted |
| noise | at most 250 uV | 103 uV | ss_hot | pre12 extracted |
| noise_stretch | at most 120 uV (stretch) | 103 uV | ss_hot | pre12 extracted |
| iq | at most 500 uA at every common mode | 474.9 uA (0.1 V, out high; 434.4 at vdda/2, 465.1 at vdda - 0.1 V) | tt | pre12 extracted |
| testmode | at most 1 mV | 0.0003 mV | tt, 30 samples | pre12 extracted |
| cm_loop | at least 45 degrees | 68.9 degrees | ss_cold | pre12 extracted |
| startup | at most 10 us | 0.31 us | ss_cold | pre12 extracted |
| startup_state (project row) | 0 shifters or out wrong | 0 | every corner | pre12 extracted |
| standby, standby_tt (project rows) | at most 1 uA | 0.076 uA (0.0009 at tt) | ff_hot | pre12 extracted |
| standby_bias_on (project row) | at most 11 uA | 10.001 uA | tt | pre12 extracted |
| standby_ibias (project row) | ibias at most 0.01 mV past a rail | inside | every corner | pre12 extracted |
| wakeup (project row) | at most 1 us | 0.283 us | ss_hot | pre12 extracted |
| out_low (project row) | 0 samples of out high | 0 | every corner | pre12 extracted |
| model_delay | at most 25 % | 14.9 % | ss_hot | model against pre12 extracted |
| model_hys11_tt (project row) | 40 to 80 mV | 54.4 mV | tt | model fitted to pre12 extracted |
| model_out_low (project row) | 0 samples of out high with en low | 0 | every corner | model fitted to pre12 extracted |
| outstage_loop (project row) | below 100 mV | 13.2 mV | ss_hot | output stage alone, schematic |
| tester_model_offset (project row) | at most 0.1 mV | 0.0000 mV | tt | model with the controller's RTL |
| stress_past_rail (project row) | at most 0.1 V past a rail | 0.090 V | ff_cold | pre12 extracted |
| stress_over_supply (project row) | at most 0.1 V over vdda | 0.090 V | ff_cold | pre12 extracted |
| trip11 (pre12 alone) | 25 to 130 mV | 60.5 to 63.5 mV | tt to ss_hot | extracted |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0, 0 | logic simulation | RTL |
| flow_setup, flow_hold | slack at least 0 ns | 12.86 ns setup, 0.129 ns hold | slow and fast Liberty | routed controller |
| flow_drc | 0 routing violations | 0 | | routed controller |
| KLayout LVS of pre12 (`make lvs-klayout`) | netlists match | match | | drawn pre12 |

Six planted faults are caught in the same run: pre2's cross pair x1 switched by c0 (hys00_tt),
pre1's rsil loads at half length (hys11_tt and model_hys11_tt), pre1's hand-over from the NMOS
tail to the PMOS pair left open (hys_spread_tt, the spread at typical), pre12 drawn without
substrate ties (the kit's DRC), the key compare without its lowest bit (logic_bench), and
pbias pulled to vssa instead of vdda while disabled, so that pre1's sources are not pulled off
(standby_tt).

pre1's hand-over was redrawn so that the supply current holds at every input common mode
(design note "Supply current across the input range"). Against the run of 0d82a6f, the main
before it, code 11 at vdda/2 came down from 62.5 to 54.5 mV at tt, because the wider input
pairs give pre1 more gain, and the least code rise from 7.14 to 6.64 mV. The delay at ss_hot
went from 10.78 to 10.76 ns, the noise at ss_hot from 112 to 103 uV, which now meets the
stretch row, and the stress figure at ff_cold from 0.081 to 0.090 V, where the rising nsw
line now reaches fa through the NMOS switch. The offsets are new draws, since the devices of
pre1 changed. Every row that was met before is met at every corner.

Before the enable, the sign-off came down to a quarter of its CPU time with every row, corner,
sample and fault kept. The whole-circuit benches simulate pre12's extraction with the fingers of each
device merged into one multi-finger device, the controller's clock runs at 50 MHz only where
it shifts a frame or the comparator decides, the decks take the longest steps that read the
same figures, and the x1 fault is judged at typical. `runs/ci-cost` has each bench's CPU time
before and after and every row's figure side by side, and the design note "What the sign-off
costs, and the levers that cut it" gives each lever and what it moved. Most figures moved by
under a tenth of their margin. hys00 reads 0.08 to 0.10 mV wider on faster ramps. iq reads
4.4 uA lower and noise 1.6 to 4.2 uV higher on the merged netlist, more than a tenth of
their margins (3.7 uA and 0.9 uV for the noise stretch row at ss_hot). The schematic reads
iq as the merged netlist does (458.1 uA at tt), and the note gives what was traced.

The hand-over keeps most of the first stage's gain near the rails. Code 11 reads 64.1, 54.5
and 64.2 mV at 0.1 V, vdda/2 and vdda - 0.1 V at tt, where the first release read 145, 62.8
and 109 mV. The supply current at tt is 474.9 uA at 0.1 V, 434.4 uA at vdda/2 and 465.1 uA
at vdda - 0.1 V with out high, and about 20 uA less with out low (iq bench). The section
"Supply current against common mode" of the datasheet gives the other corners. The worst
whole-circuit delay with the controller is 10.74 ns (ss_hot, vdda/2).

The start-up bench ramps vdda in 1 us and vddl 20 us later. en comes from a buffer on vddl, so
the comparator stays disabled until vddl arrives, with every shifter at 0 and out low. The
start-up figure is the time from the end of the ramp that lets a tail start (vdda for the bias
block's reference, vddl for every stage) to its last entry into its 5% band.

## Layout of pre12

![pre12](doc/pre12_layout.png)

`layout/pre12.py` places the kit's PCells in rows and routes them on Metal1 to Metal3. The
input pairs, the folding sources and sinks, the extra sinks and sources of the boosts,
pre2's pair, its diode loads and cross pairs, and the rsil loads are common-centroid (ABBA)
or interleaved, and the script prints each matched pair's centroid offset. pre2's loads and
cross pairs have odd finger counts, so their centroids stand up to 0.05 um apart. pre12 is
138.1 um by 130.1 um, 17959 um2. Its own DRC (the kit's KLayout deck) and LVS (Netgen) pass
in `signoff run signoff/pre12.toml`, which also simulates its code-11 trip width on the
extraction at tt and the two extreme corners. `make lvs-klayout` runs it through the kit's
own KLayout LVS as well (see below). The script measures two kit rules on its own shapes and
refuses a drawing that breaks them. Every N+ diffusion outside a well lies at most 12.4 um
from a substrate tie (LU.b, at most 20 um), and the least
space beside a Metal1 line wider than 0.3 um is 1.35 um (at least 0.22 um). No line on Metal2
to Metal5 or TopMetal2 is wide enough for the wide-line rules. The picture is drawn by
`make layout-plot`.

## Ports of the core (`radial_trip`)

| Port | Direction | Domain | Function |
|---|---|---|---|
| vdda, vssa | supply | 3.0 to 3.6 V | analog supply and ground |
| vddl | supply | 1.08 to 1.32 V | logic side of the level shifters |
| ibias | input | vdda | 10 uA into the pin from a source tied to vdda |
| inp, inn | input | 0 to vdda | comparator inputs |
| hyst1, hyst0, swap | input | vddl | control bits from `ctrl` |
| en | input | vddl | enable from `ctrl`; low pulls every stage's bias off and holds out low |
| out | output | vdda | high when inp - inn is above the upper trip point, drives 200 fF; low while en is low or the bias is missing |

The controller (`rtl/ctrl.sv`) has clk, rst_n, sdi, hyst_in[1:0] and en_in as inputs and
hyst[1:0], swap, en and test_mode as registered outputs. Its key is 8'hA7, and in test mode a
frame is a command only when bits [6:3] are 4'b0101 (bits [1:0] code, bit 2 swap, bit 7 exit).
en is low after reset and follows en_in in normal mode. The key sets it high, and it stays
high through test mode until the exit frame hands it back to en_in.

## Building and testing

```
make          # controller for d_cosim, then the function bench at typical
make test     # pre12 through the kit's KLayout LVS, pytest cases, then signoff run on each configuration
```

`.ci/run` installs what the checks need (NumPy and pytest from Debian), checks that the
tools below are there, runs `make test`, prints its own wall time, CPU time and the machine's
cores, and prints `signoff/pending`. `make gds` draws pre12 into `build/gds/pre12.gds`, and
`make merged` writes the netlist of pre12 that the whole-circuit benches simulate: Magic's
extraction (`signoff extract`) with the fingers of each device merged into one multi-finger
device and every capacitor kept (`layout/merge_fingers.py`, into `build/merged/`). `make test`
does both first.

CI's cost is held in CPU time on one machine, because machines differ by more than two times
in speed and CI may get two cores. `make ci-cost` reads the last signoff runs' folders and
prints each bench's, fault's and check's runs and CPU time, the total and the cores;
`AGAINST="folders"` adds an older run's cost, the ratio and every row's figures side by side.
A run's CPU time is read as the span from each tool's command file to the end of its log, which
is its CPU time only when each run has a core to itself, so the machine must run nothing else.
`runs/ci-cost` keeps the record.

signoff's own LVS is Magic and Netgen, while the specification names the kit's KLayout LVS.
`make lvs-klayout` (run by `make test` before the signoff runs) stands in for it. It writes the
schematic of each drawn cell from `circuits/` in the CDL form that the kit's deck reads
(`layout/cdl.py`, into `build/lvs-klayout/`), with the ptap1 and ntap1 devices and the
substrate net that the deck extracts from the layout, and fails unless the kit's `run_lvs.py`
reports that the netlists match. The gap stays open in `signoff/pending` as a row whose
reason starts with 'tool:'. Longer sweeps are make targets
whose output goes under `runs/`:

| Target | What it runs |
|---|---|
| `make crossings` | each block's shortest bench at the crossings that the signoff corners leave out (slow and cold, fast and hot at 3.0 V, rsil and rppd against the transistors), with the least V_DS - V_DSAT of every device that must stay saturated at input common modes of 0 V and vdda |
| `make stress` | every node past a rail and every hv device over 3.3 V at ff_cold and ff_hot, and the kit's safe-operating-area warnings device by device |
| `make offset-share` | each matched pair's share of the offset variance, on the schematic at tt |
| `make flow` | the controller through the stock OpenROAD flow, recorded in `runs/flow` (CI runs the same script as the flow bench) |
| `make delay-sweep` | delay against overdrive (2 to 100 mV) at three common modes, tt and ss_hot, pre12 extracted |
| `make input-sweep` | supply current against input common mode at the five corners (pre12 extracted), and the input pairs' g_m against tail current, which set the hand-over ratios |
| `make model-decisions` | 10,000 random decisions at 10 MHz on the Verilog-A model fitted at tt |
| `make model-temperature` | hysteresis of each code on the model, fitted at five temperatures from -40 to 105 C |

These sweeps simulate Magic's extraction of pre12 finger by finger, as their records under
`runs/` did. `make model` compiles the Verilog-A model into `build/model/radial_trip.osdi` with
OpenVAF, and `make test` does that too.

`make plots` redraws the datasheet plots from the last `make test`, `runs/delay-sweep`,
`runs/input-sweep` and `runs/model/hysteresis_temperature.csv` (`OFFSET_RUN=folder` takes
the offset histogram from another offset run). It needs Matplotlib (Debian's
python3-matplotlib), which CI does not install because no check draws a plot.

The checks need these tools on the machine: `signoff` (the project's sign-off command), ngspice
45 with d_cosim, Icarus Verilog 13, Verilator, OpenVAF, KLayout with its Python module (named by
`$PYTHON_EXE`), Magic, Netgen, Yosys, OpenROAD and OpenROAD-flow-scripts (named by
`$FLOW_HOME`), GNU make, and the IHP SG13G2 kit under `$PDK_ROOT`. Only a
run whose last line reads SIGNOFF PASS is signed off. Until every open item is built and met,
`signoff run signoff/radial_trip.toml` ends in SIGNOFF OPEN, and `signoff/pending` lists
what is open and why.

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | one block a file, and the top `radial_trip.spice` |
| `model/` | Verilog-A model of the whole comparator |
| `layout/` | layout script of pre12, the finger merge of its extraction, and the CDL writer and runner of the kit's KLayout LVS |
| `benches/` | ngspice decks and their Python posts; the trip-point decks are written by `ramps.py` |
| `rtl/`, `tb/` | controller, its d_cosim wrapper, testbench and reset test |
| `flow/` | the controller's configuration, constraints and run script for the stock OpenROAD flow |
| `radial_trip/` | measurement code: trip points, delay, the tester's offset, the model's fit, the netlist reading of the start-up bench and the stress post, the flow's report reader, and the CPU cost reader of signoff runs |
| `tests/cases/` | pytest cases of the measurement code, the model's fit, the stress post, the flow's report reader, the finger merge and the cost reader |
| `tests/faults/` | planted faults, each a patch that signoff applies to a copy |
| `signoff/` | locked limits, the configurations of the whole circuit and of pre12, and the pending list |
| `crossings/`, `sweeps/` | configurations of the crossing runs, the model's temperature runs, the delay sweep and the input sweeps (outside CI) |
| `doc/` | datasheet, design review table, the controller's place and route, design notes, plots |
| `runs/` | recorded results of the longer sweeps, and the CPU cost of CI (`runs/ci-cost`) |
