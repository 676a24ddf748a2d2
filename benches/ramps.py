"""Schedule and deck writer of the trip-point benches, which run as one transient each.

We run every case of a bench in one transient so that the only operating point is the
first one, at code 00. Operating points taken again after a change of code or common
mode failed to converge at some corners (design note "Trip-point benches as one
transient"), and the controller in d_cosim allows one analysis a deck in any case.

Each case moves the common mode and the code while d sits at -span, runs a coarse loop
over +-span, and then a fine ramp across each trip point. The coarse trip points are held
on capacitors in the deck (out has not crossed yet while the hold tracks d), and the
fine ramps and any steps or square wave that follow are built on the held values.

python3 benches/ramps.py writes the decks named in DECKS next to this file.
"""

from dataclasses import dataclass
from pathlib import Path

SETTLE = 0.3e-6     # common mode and code move, d at -span
COARSE = 5e-6       # coarse loop, up over the first half, down over the second
MOVE = 0.1e-6       # d moves between pieces
FINE = 3e-6         # each fine ramp from 5 mV before, longer ones at the same rate
PAST = 0.5e-3       # and ends this far past it
PRESTATE = 0.3e-6   # delay steps: time at 50 mV before the trip point
AFTER = 0.2e-6      # delay steps: time after each step
OVERDRIVE = 10e-3   # delay steps: how far past the trip point each step ends
EDGE = 0.1e-9       # step and square-wave edges
PERIOD = 100e-9     # square wave, 10 MHz
PERIODS = 10

COMMON_MODES = {"low": "0.1", "mid": "{vdd/2}", "high": "{vdd-0.1}"}

# Each span covers the widest loop of its code (code 11 near a rail, up to 194 mV at the
# crossings) with room to spare. The coarse trip point lags the true one by the comparator's response
# on the ramp, and the fine ramp must still start below the true one (see GUARD in
# post_ramps.py). Codes 01 to 11 regenerate slowly near their trip points, up to 70 ns
# at code 01, so their coarse loops take the full COARSE. Code 00 decides within a few
# nanoseconds and loops in 1 us.
SPANS = {0: 20e-3, 1: 40e-3, 2: 80e-3, 3: 140e-3}
COARSE_TIME = {0: 1e-6}
# A fine ramp starts this far before the held coarse trip point. The coarse lag reaches
# 4.9 mV at code 11 near a rail and 3.9 mV at code 10.
BELOW = {0: 5e-3, 1: 5e-3, 2: 6e-3, 3: 8e-3}

# datasheet curves of delay against overdrive, one pair of steps each
SWEEP_OVERDRIVES = (2e-3, 5e-3, 10e-3, 20e-3, 50e-3, 100e-3)


@dataclass
class Case:
    place: str          # low, mid or high common mode
    code: int
    extra: str = ""     # "", "steps" or "square"
    overdrives: tuple = (OVERDRIVE,)

    @property
    def tag(self):
        return f"{self.place}_{self.code:02b}"

    @property
    def span(self):
        return SPANS[self.code]


@dataclass
class Timing:
    start: float
    coarse: float
    turn: float
    fine_up: float
    fine_down: float
    fine_end: float
    steps: tuple = ()   # (rise, fall) moments, one pair for each overdrive
    square: float = 0.0
    end: float = 0.0


# bench: title, cases, largest time step
DECKS = {
    # The hysteresis decks and the model's codes deck take steps of up to 3 ns, where
    # hyst_codes needs a quarter fewer time points than at 2 ns and reads the same loops
    # within 0.003 mV at the five corners.
    # Longer steps stopped with "timestep too small" at the onset of a code-11 flip, never
    # at another code: 4.5 ns at ss_cold in both decks, 5 and 6 ns in hyst_codes at up to
    # three corners. 3.5 and 4 ns ran through at all five, so 3 ns keeps some room.
    "hyst_mid": ("hysteresis at vdda/2, codes 00 and 11",
                 [Case("mid", 0), Case("mid", 3)], "3n"),
    "hyst_codes": ("hysteresis of the four codes at three common modes",
                   [Case(place, code) for place in COMMON_MODES for code in range(4)], "3n"),
    # The offset deck powers on at vdda/2 as before, then reads 0.1 V and vdda - 0.1 V. Its
    # steps of up to 10 ns cost half the CPU time of 2 ns. Steps of 100 ns stopped 4 of 60
    # samples at ss_cold with "timestep too small" (named at ibias, the third unknown).
    "offset": ("untrimmed offset, code 00 loop centre at three common modes",
               [Case(place, 0) for place in ("mid", "low", "high")], "10n"),
    # Code 00 with steps or a square wave: every input edge is a breakpoint, after which the
    # time-step control resolves the response by itself, so the largest step only sets the
    # pace over flat stretches and ramps. 10 ns read the same delays within 0.001 ns and the
    # same decisions as 1 and 2 ns at all five corners, at half the CPU time or less.
    "delay": ("propagation delay, code 00 at vdda/2", [Case("mid", 0, "steps")], "10n"),
    "decide": ("decisions on a 10 MHz square wave of +-10 mV about the trip centre, code 00",
               [Case(place, 0, "square") for place in COMMON_MODES], "10n"),
    "function": ("whole circuit with the controller, trip points and decisions at three common modes",
                 [Case(place, 0, "steps") for place in COMMON_MODES], "10n"),
    "model_codes": ("hysteresis of codes 01, 10 and 11 at vdda/2, for the model's fit",
                    [Case("mid", code) for code in (1, 2, 3)], "3n"),
}

# delay against overdrive, one deck for each common mode; run by make delay-sweep
SWEEP_LABELS = {"low": "0.1 V", "mid": "vdda/2", "high": "vdda - 0.1 V"}
DECKS.update({
    f"delay_sweep_{place}": (f"delay against overdrive, code 00, common mode {label}",
                             [Case(place, 0, "steps", SWEEP_OVERDRIVES)], "1n")
    for place, label in SWEEP_LABELS.items()
})
SWEEPS = tuple(name for name in DECKS if name.startswith("delay_sweep_"))

# benches whose code and enable come from the controller in d_cosim, in normal mode with
# hyst_in at 00 and en_in high
CONTROLLED = ("function",)

# The controller's clock runs at its 20 ns period through reset and every delay step, and at
# SLOW_CLOCK over the coarse loops and fine ramps. Each clock edge cuts the time step, and a
# clock of 20 ns over the ramps took half the function bench's CPU time.
CLOCK = 20e-9
SLOW_CLOCK = 1e-6
CLOCK_HIGH = 10e-9
CLOCK_EDGE = 0.5e-9

# Reset ends before the first clock edge, which sets en. The comparator needs up to about
# 1 us after en rises to refill its bias lines, and the first coarse loop starts at 0.3 us.
RESET_END = 5e-9

# decks that start from a supply step instead of an operating point, and the time they
# allow for power-on. A few mismatch samples of the offset deck find no operating point
# (gmin and source stepping both stall at ibias), and a nodeset there only moved the
# failure to other samples. hyst_mid must also run on a copy whose pre2 is bistable at
# code 00, whose operating point fails at ff_cold, and model_codes begins at code 01,
# where pre2 is bistable. From power-on every case starts, and
# the start-up bench shows the bias and every tail settled within 1 us at every corner.
# The offset and model benches, which run most often, allow 2 us of that lead.
POWER_ON = {"offset": 2e-6, "hyst_mid": 3e-6, "model_codes": 2e-6}
CONTROL_NODES = ("v(xdut.c0)", "v(xdut.c1)", "v(xdut.s)", "v(test_mode)")


# Loops of their own: (coarse, fine) times, None for the usual ones. A coarse time is one
# for every code or a dictionary by code, where the codes that it leaves out keep the usual
# time. The fine time is that of a code-00 ramp at the bench's own lead, and the other codes
# ramp at the same rate.
# hyst_mid holds code 00 to 3 mV, so its code-00 loop takes 2.5 us, the rate of a code-01
# loop, and still reads a slip that leaves hysteresis at code 00. With x1's switches on c0
# (schematic, 7.5 to 12.5 mV at the five corners, and 12 to 18 mV with x1 made wider) the
# coarse trip points lagged by 1.3 to 1.5 mV, so each fine ramp started at least 3.5 mV
# before its trip point. A 1 us loop lagged past the guard there.
# The model, hyst_codes, hyst_mid and function benches ramp twice as fast as the others to
# save CPU time, and each trip point then lags by up to 0.15 mV at code 00 and about 0.3 mV
# at code 11, which widens a loop by twice that. The rows that they feed (hys_rise, hys_spread,
# hys00, hys11 and the model's fit) keep far more margin. The offset and decide benches use
# only loop centres, where the lags of the two edges cancel (design note "Fine ramps that
# started past the trip point"). The function bench builds its steps on trip points that
# lag by about 0.045 mV more at this pace, which shortens its delays by about 0.02 ns (tt).
PACE = {"hyst_mid": ({0: 2.5e-6}, 1.5e-6), "model_codes": (None, 1.5e-6),
        "hyst_codes": (None, 1.5e-6), "offset": (None, 1e-6), "decide": (None, 1.5e-6),
        "function": (None, 1.5e-6)}

# Fine leads of a bench's own, by code. The offset bench's code-00 coarse loops lag by 0.9
# to 1.2 mV at tt, so 3 mV still starts each fine ramp 1.8 mV before its trip point.
OWN_BELOW = {"offset": {0: 3e-3}}


def coarse_time(case, coarse=None):
    """Coarse loop time of a case, the bench's own if it has one for its code."""
    if isinstance(coarse, dict):
        coarse = coarse.get(case.code)
    return coarse or COARSE_TIME.get(case.code, COARSE)


def fine_leads(bench):
    """Fine lead of each code in a bench, its own where it has one."""
    return {**BELOW, **OWN_BELOW.get(bench, {})}


def schedule(cases, lead=0.0, coarse_time_given=None, fine_time=FINE, below=None):
    """Times of every piece of every case, the first starting at lead."""
    below = below or BELOW
    timings = []
    t = lead
    for case in cases:
        start = t
        coarse = start + SETTLE
        loop = coarse_time(case, coarse_time_given)
        fine = fine_time * (below[case.code] + PAST) / (below[0] + PAST)
        turn = coarse + loop / 2
        fine_up = coarse + loop + MOVE
        fine_down = fine_up + fine + MOVE
        fine_end = fine_down + fine
        timing = Timing(start, coarse, turn, fine_up, fine_down, fine_end)
        t = fine_end
        if case.extra == "steps":
            pairs = []
            for _ in case.overdrives:
                rise = t + MOVE + PRESTATE
                fall = rise + AFTER + MOVE + PRESTATE
                pairs.append((rise, fall))
                t = fall + AFTER
            timing.steps = tuple(pairs)
        elif case.extra == "square":
            timing.square = t + MOVE + PERIOD
            t = timing.square + PERIODS * PERIOD
        timing.end = t
        t += MOVE
        timings.append(timing)
    return timings


def bench_schedule(bench):
    """Times of a bench's cases, after its power-on lead if it has one."""
    coarse, fine = PACE.get(bench, (None, FINE))
    return schedule(DECKS[bench][1], POWER_ON.get(bench, 0.0), coarse, fine, fine_leads(bench))


def _time(t):
    return f"{t * 1e9:.4f}n"


def _pwl(name, nodes, points):
    for (first, _), (second, _) in zip(points, points[1:]):
        if not second > first:
            raise SystemExit(f"ramps: {name} times do not increase at {_time(first)}")
    text = [f"{name} {nodes} pwl("]
    line = ""
    for t, value in points:
        item = f"{_time(t)} {value} "
        if len(line) + len(item) > 90:
            text.append("+ " + line.rstrip())
            line = ""
        line += item
    text.append("+ " + line.rstrip() + ")")
    return "\n".join(text)


def clock_edges(timings, stop):
    """Rising clock edges: the 20 ns clock from time zero to the first coarse loop and over
    every case's steps, the slow clock elsewhere."""
    fast = [(0.0, timings[0].coarse)] + [(timing.fine_end, timing.end) for timing in timings]
    edges = []
    t = CLOCK / 2
    while t < stop:
        edges.append(t)
        inside = any(begin <= t < end for begin, end in fast)
        step = CLOCK if inside else SLOW_CLOCK
        # a slow period that would run into a fast window ends at its start
        following = [begin for begin, _ in fast if t < begin < t + step]
        t = following[0] + CLOCK / 2 if following and not inside else t + step
    return edges


def clock_pwl(timings, stop):
    points = [(0.0, "0")]
    for edge in clock_edges(timings, stop):
        for moment, level in ((edge, "0"), (edge + CLOCK_EDGE, "{vddl}"),
                              (edge + CLOCK_HIGH, "{vddl}"), (edge + CLOCK_HIGH + CLOCK_EDGE, "0")):
            if moment < stop and moment > points[-1][0]:
                points.append((moment, level))
    return _pwl("vclk", "clk 0", points)


def _volts(value):
    return f"{value * 1e3:.4f}m"


def write_deck(bench):
    title, cases, step = DECKS[bench]
    controlled = bench in CONTROLLED
    if controlled and any(case.code for case in cases):
        raise SystemExit(f"ramps: {bench} takes its code from the controller, which holds 00")
    timings = bench_schedule(bench)
    below = fine_leads(bench)
    stop = timings[-1].end + MOVE

    common, bit0, bit1 = [], [], []
    plain, up_select, down_select, fine_up_select, fine_down_select, centre_select = ([] for _ in range(6))
    coarse_up, coarse_down, fine_up, fine_down = [], [], [], []

    def level(series, t, value):
        # a point that repeats the last one is dropped
        if series and abs(series[-1][0] - t) < 1e-15 and series[-1][1] == value:
            return
        series.append((t, value))

    for index, (case, timing) in enumerate(zip(cases, timings)):
        span = case.span
        settle = timing.start + SETTLE / 2

        # common mode and code move while d sits at -span
        level(common, timing.start, COMMON_MODES[cases[index - 1].place] if index else COMMON_MODES[case.place])
        level(common, settle, COMMON_MODES[case.place])
        for series, bit in ((bit0, 1), (bit1, 2)):
            before = cases[index - 1].code if index else case.code
            level(series, timing.start, "{vddl}" if before & bit else "0")
            level(series, timing.start + 1e-9, "{vddl}" if case.code & bit else "0")

        # coarse loop
        level(plain, timing.start + (MOVE if index else 0.0), _volts(-span))
        level(plain, timing.coarse, _volts(-span))
        level(plain, timing.turn, _volts(span))
        level(plain, timing.fine_up - MOVE, _volts(-span))
        for series in (coarse_up, coarse_down, fine_up, fine_down):
            level(series, timing.start, 0)
        level(coarse_up, timing.coarse, 1)
        level(coarse_up, timing.turn, 1)
        level(coarse_up, timing.turn + 1e-9, 0)
        level(coarse_down, timing.turn, 0)
        level(coarse_down, timing.turn + 1e-9, 1)
        level(coarse_down, timing.fine_up - MOVE, 1)
        level(coarse_down, timing.fine_up - MOVE + 1e-9, 0)

        # fine ramps about the held coarse trip points
        for series in (up_select, down_select, fine_up_select, fine_down_select, centre_select):
            level(series, timing.start, 0)
            level(series, timing.fine_up - MOVE, 0)
        level(plain, timing.fine_up, _volts(-below[case.code]))
        level(up_select, timing.fine_up, 1)
        level(plain, timing.fine_down - MOVE, _volts(PAST))
        level(up_select, timing.fine_down - MOVE, 1)
        level(fine_up, timing.fine_up - 1e-9, 0)
        level(fine_up, timing.fine_up, 1)
        level(fine_up, timing.fine_down - MOVE, 1)
        level(fine_up, timing.fine_down - MOVE + 1e-9, 0)
        level(plain, timing.fine_down, _volts(below[case.code]))
        level(up_select, timing.fine_down, 0)
        level(down_select, timing.fine_down - MOVE, 0)
        level(down_select, timing.fine_down, 1)
        level(plain, timing.fine_end, _volts(-PAST))
        level(down_select, timing.fine_end, 1)
        level(fine_down, timing.fine_down - 1e-9, 0)
        level(fine_down, timing.fine_down, 1)
        level(fine_down, timing.fine_end, 1)
        level(fine_down, timing.fine_end + 1e-9, 0)

        for series in (fine_up_select, fine_down_select, centre_select):
            level(series, timing.fine_end, 0)

        if case.extra == "steps":
            level(down_select, timing.fine_end + MOVE, 0)
            begin = timing.fine_end
            for (rise, fall), overdrive in zip(timing.steps, case.overdrives):
                level(fine_up_select, begin, 0)
                level(fine_up_select, begin + MOVE, 1)
                if begin > timing.fine_end:
                    level(fine_down_select, begin + MOVE, 0)
                level(plain, begin + MOVE, _volts(-50e-3))
                level(plain, rise, _volts(-50e-3))
                level(plain, rise + EDGE, _volts(overdrive))
                level(plain, rise + AFTER, _volts(overdrive))
                level(fine_up_select, rise + AFTER, 1)
                level(fine_up_select, rise + AFTER + MOVE, 0)
                level(fine_down_select, rise + AFTER, 0)
                level(fine_down_select, rise + AFTER + MOVE, 1)
                level(plain, rise + AFTER + MOVE, _volts(50e-3))
                level(plain, fall, _volts(50e-3))
                level(plain, fall + EDGE, _volts(-overdrive))
                begin = fall + AFTER
                level(plain, begin, _volts(-overdrive))
                level(fine_down_select, begin, 1)
            level(fine_down_select, timing.end + MOVE, 0)
        elif case.extra == "square":
            level(down_select, timing.fine_end + MOVE, 0)
            level(centre_select, timing.fine_end + MOVE, 1)
            high = True
            level(plain, timing.fine_end + MOVE, _volts(10e-3))
            for edge in range(2 * PERIODS):
                moment = timing.square + edge * PERIOD / 2
                level(plain, moment, _volts(10e-3 if high else -10e-3))
                high = not high
                level(plain, moment + EDGE, _volts(10e-3 if high else -10e-3))
            level(plain, timing.end, _volts(10e-3 if high else -10e-3))
            level(centre_select, timing.end, 1)
            level(centre_select, timing.end + MOVE, 0)
        else:
            level(down_select, timing.end + MOVE, 0)

    # the last case's common mode and code stay to the end
    level(common, stop, COMMON_MODES[cases[-1].place])

    if controlled:
        control = [
            "* controller in normal mode with hyst_in at 00 and en_in high, 50 MHz clock",
            "* through reset and the steps, 1 MHz over the ramps",
            "* The controller allows one analysis a deck, which is why every bench of this",
            "* script runs as one transient.",
            clock_pwl(timings, stop),
            f"vrst rst_n 0 pwl(0 0 {_time(RESET_END)} 0 {_time(RESET_END + CLOCK_EDGE)} {{vddl}})",
            "vsdi sdi 0 0",
            "vhi0 hyst_in0 0 0",
            "vhi1 hyst_in1 0 0",
            "ven_in en_in 0 {vddl}",
            "xctrl clk rst_n sdi hyst_in0 hyst_in1 en_in hyst0 hyst1 swap en test_mode vddl 0 ctrl_digital",
            "",
            "* The controller's XSPICE devices make ngspice cut trtol from its default of 7 to 1.",
            "* At 7 the delays read up to 0.025 ns shorter at the five corners, for a quarter less",
            "* CPU time.",
            ".option xtrtol=7",
        ]
    else:
        control = [
            "* code through kit buffers on vddl, swap off",
            _pwl("vh0", "h0in 0", bit0),
            _pwl("vh1", "h1in 0", bit1),
            "xbh0 hyst0 h0in vddl 0 sg13g2_buf_1",
            "xbh1 hyst1 h1in vddl 0 sg13g2_buf_1",
            "xbsw swap 0 vddl 0 sg13g2_buf_1",
            "xben en vddl vddl 0 sg13g2_buf_1",
        ]
    recorded = "v(d) v(out)" + "".join(f" {node}" for node in CONTROL_NODES) * controlled

    lines = [
        f"Radial-trip {title}",
        "* Generated by benches/ramps.py from its schedule; edit that script, not this deck.",
        ".include ../circuits/radial_trip.spice",
        *([".include ctrl_digital.spice"] if controlled else []),
        ".include supply_power_on.spice" if bench in POWER_ON else ".include supply.spice",
        "",
        *control,
        "",
        "* common mode",
        _pwl("vcm", "cmn 0", common),
        "",
        "* ramps and selectors of the held trip points",
        _pwl("vplain", "plain 0", plain),
        _pwl("vsu", "su 0", up_select),
        _pwl("vsd", "sd 0", down_select),
        _pwl("vsfu", "sfu 0", fine_up_select),
        _pwl("vsfd", "sfd 0", fine_down_select),
        _pwl("vsc", "sc 0", centre_select),
        "",
        "* tracking windows of the holds",
        _pwl("vwu", "wu 0", coarse_up),
        _pwl("vwd", "wd 0", coarse_down),
        _pwl("vwfu", "wfu 0", fine_up),
        _pwl("vwfd", "wfd 0", fine_down),
        "",
        "* each hold follows d on 10 pF until out has crossed in its window",
        "bhu 0 hu i = (v(wu) > 0.5 && v(out) < {vdd/2}) ? 10m*(v(d)-v(hu)) : 0",
        "bhd 0 hd i = (v(wd) > 0.5 && v(out) > {vdd/2}) ? 10m*(v(d)-v(hd)) : 0",
        "bhfu 0 hfu i = (v(wfu) > 0.5 && v(out) < {vdd/2}) ? 10m*(v(d)-v(hfu)) : 0",
        "bhfd 0 hfd i = (v(wfd) > 0.5 && v(out) > {vdd/2}) ? 10m*(v(d)-v(hfd)) : 0",
        "chu hu 0 10p",
        "chd hd 0 10p",
        "chfu hfu 0 10p",
        "chfd hfd 0 10p",
        "",
        "* differential input d about the common mode, each side through 1 kohm",
        "bd d 0 v = v(plain) + v(su)*v(hu) + v(sd)*v(hd) + v(sfu)*v(hfu) + v(sfd)*v(hfd)"
        " + v(sc)*(v(hfu)+v(hfd))/2",
        "ep srcp cmn d 0 0.5",
        "en srcn cmn d 0 -0.5",
        "rsp srcp inp 1k",
        "rsn srcn inn 1k",
        "",
        "xdut vdda 0 vddl ibias inp inn hyst1 hyst0 swap en out radial_trip",
        "cload out 0 200f",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {recorded}",
        f"tran 1n {_time(stop)} 0 {step}" + (" uic" if bench in POWER_ON else ""),
        f"wrdata ramps.txt {recorded}",
        ".endc",
        ".end",
        "",
    ]
    path = Path(__file__).with_name(f"{bench}.sp")
    path.write_text("\n".join(lines), encoding="utf-8")


if __name__ == "__main__":
    for name in DECKS:
        write_deck(name)
