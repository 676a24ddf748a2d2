"""Cases for the waveform and log extractors."""

import numpy as np
import pytest

from radial_trip.measure import (
    MeasureError,
    crossings,
    loop,
    propagation_delay,
    read_figures,
    read_table,
    settling_time,
    spread,
    trip_point,
    trip_points,
    window,
)

PS = 1e-12
NS = 1e-9
UV = 1e-6
MV = 1e-3


def write_wrdata(path, names, columns):
    """Write columns the way ngspice wrdata does with wr_singlescale and wr_vecnames."""
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    for row in zip(*columns):
        lines.append("".join(f" {value: .8e} " for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def edge(t, t0, width, low, high):
    """Linear edge from low to high, starting at t0 and lasting width."""
    return low + (high - low) * np.clip((t - t0) / width, 0.0, 1.0)


def pulse(t, t_rise, t_fall, rise, fall, low, high):
    return edge(t, t_rise, rise, low, high) - edge(t, t_fall, fall, 0.0, high - low)


def edge_record(rise_delay, fall_delay, inverted=False):
    """Input pulse (0 to 1 V) and an output pulse (0 to 1.2 V) with known 50% delays."""
    t = np.arange(0.0, 60 * NS, 10 * PS)
    in_rise, in_fall = 200 * PS, 300 * PS
    out_rise, out_fall = 500 * PS, 400 * PS
    t_in_rise, t_in_fall = 10 * NS, 30 * NS
    vin = pulse(t, t_in_rise, t_in_fall, in_rise, in_fall, 0.0, 1.0)

    # Place the output edges so their midpoints follow the input midpoints
    # by the wanted delays. The corners fall between samples on purpose.
    t_out_rise = t_in_rise + in_rise / 2 + rise_delay - out_rise / 2
    t_out_fall = t_in_fall + in_fall / 2 + fall_delay - out_fall / 2
    vout = pulse(t, t_out_rise, t_out_fall, out_rise, out_fall, 0.0, 1.2)
    if inverted:
        vout = 1.2 - vout
    return t, vin, vout


# Propagation delay

@pytest.mark.parametrize("rise_delay, fall_delay", [
    (3.7 * NS, 4.2 * NS),
    (7.4 * NS, 8.4 * NS),
    (0.35 * NS, 1.234 * NS),
])
def test_delay_both_edges(rise_delay, fall_delay):
    t, vin, vout = edge_record(rise_delay, fall_delay)
    rise = propagation_delay(t, vin, vout, 0.5, 0.6, edge="rise")
    fall = propagation_delay(t, vin, vout, 0.5, 0.6, start=20 * NS, edge="fall")
    either = propagation_delay(t, vin, vout, 0.5, 0.6)
    assert rise == pytest.approx(rise_delay, abs=1 * PS)
    assert fall == pytest.approx(fall_delay, abs=1 * PS)
    assert either == pytest.approx(rise_delay, abs=1 * PS)


def test_delay_doubled_does_not_pass():
    t, vin, vout = edge_record(7.4 * NS, 4.2 * NS)
    delay = propagation_delay(t, vin, vout, 0.5, 0.6, edge="rise")
    assert abs(delay - 3.7 * NS) > 1 * PS
    assert delay == pytest.approx(7.4 * NS, abs=1 * PS)


def test_delay_swapped_edge_does_not_pass():
    # An inverting output falls on the input rise. Asking for the rise must
    # find the later edge, which belongs to the input fall.
    t, vin, vout = edge_record(3.7 * NS, 4.2 * NS, inverted=True)
    wrong = propagation_delay(t, vin, vout, 0.5, 0.6, edge="rise")
    right = propagation_delay(t, vin, vout, 0.5, 0.6, edge="fall")
    assert abs(wrong - 3.7 * NS) > 1 * PS
    assert right == pytest.approx(3.7 * NS, abs=1 * PS)


def test_delay_levels_matter():
    # The output edge is 500 ps long, so a 10% level moves the read by 200 ps
    t, vin, vout = edge_record(3.7 * NS, 4.2 * NS)
    early = propagation_delay(t, vin, vout, 0.5, 0.12, edge="rise")
    assert early == pytest.approx(3.7 * NS - 200 * PS, abs=1 * PS)


def test_delay_through_wrdata_file(tmp_path):
    t, vin, vout = edge_record(3.7 * NS, 4.2 * NS)
    path = write_wrdata(tmp_path / "delay.txt", ["time", "v(in)", "v(out)"], [t, vin, vout])
    table = read_table(path, ["v(in)", "v(out)"])
    delay = propagation_delay(table["time"], table["v(in)"], table["v(out)"], 0.5, 0.6)
    assert delay == pytest.approx(3.7 * NS, abs=1 * PS)


def test_delay_without_output_edge_raises():
    t, vin, _ = edge_record(3.7 * NS, 4.2 * NS)
    flat = np.zeros_like(t)
    with pytest.raises(MeasureError, match="vout does not"):
        propagation_delay(t, vin, flat, 0.5, 0.6)


def test_delay_without_input_edge_after_start_raises():
    t, vin, vout = edge_record(3.7 * NS, 4.2 * NS)
    with pytest.raises(MeasureError, match="vin does not cross"):
        propagation_delay(t, vin, vout, 0.5, 0.6, start=40 * NS)


def test_delay_output_edge_before_input_is_skipped():
    # The output fall that belongs to the first pulse is ignored
    t, vin, vout = edge_record(3.7 * NS, 4.2 * NS)
    vout = np.where(t < 5 * NS, 1.2, vout)
    delay = propagation_delay(t, vin, vout, 0.5, 0.6)
    assert delay == pytest.approx(3.7 * NS, abs=1 * PS)


# Crossings

def test_crossings_interpolate_and_filter():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 2.0, -2.0])
    assert crossings(t, v, 0.25, "rise") == pytest.approx([0.25, 2.125])
    assert crossings(t, v, 0.25, "fall") == pytest.approx([1.75, 3.4375])
    assert crossings(t, v, 0.25) == pytest.approx([0.25, 1.75, 2.125, 3.4375])


def test_crossings_on_a_sample():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    v = np.array([-1.0, 0.0, 1.0, 0.0, 0.0, -1.0])
    assert crossings(t, v, 0.0, "rise") == pytest.approx([1.0])
    assert crossings(t, v, 0.0, "fall") == pytest.approx([3.0])


def test_crossings_ignore_a_touch():
    t = np.arange(5.0)
    v = np.array([-1.0, 0.0, -1.0, 0.0, -2.0])
    assert crossings(t, v, 0.0).size == 0


def test_crossings_bad_arguments():
    with pytest.raises(MeasureError, match="direction"):
        crossings([0, 1], [0, 1], 0.5, "up")
    with pytest.raises(MeasureError, match="one length"):
        crossings([0, 1, 2], [0, 1], 0.5)


# Trip points

VDD = 3.3
UPPER = 12.3456 * MV
LOWER = 4.1234 * MV


def comparator_out(x, upper, lower, width=5 * MV, inverted=False):
    """Output of a hysteretic comparator, linear over width about each trip point."""
    peak = int(np.argmax(x))
    centre = np.where(np.arange(x.size) <= peak, upper, lower)
    out = VDD * np.clip(0.5 + (x - centre) / width, 0.0, 1.0)
    return VDD - out if inverted else out


def triangle(low=-50 * MV, high=50 * MV, step=1 * MV):
    up = np.arange(low, high + step / 2, step)
    return np.concatenate([up, up[-2::-1]])


def test_trip_points_on_triangle():
    x = triangle()
    out = comparator_out(x, UPPER, LOWER)
    upper, lower = trip_points(x, out, VDD / 2)
    assert upper == pytest.approx(UPPER, abs=1 * UV)
    assert lower == pytest.approx(LOWER, abs=1 * UV)

    width, centre = loop(upper, lower)
    assert width == pytest.approx(8.2222 * MV, abs=1 * UV)
    assert centre == pytest.approx(8.2345 * MV, abs=1 * UV)


def test_trip_points_off_mid_threshold():
    # With a 5 mV linear region, 30% of vdd sits 1 mV below each trip point
    x = triangle()
    out = comparator_out(x, UPPER, LOWER)
    upper, lower = trip_points(x, out, 0.3 * VDD)
    assert upper == pytest.approx(UPPER - 1 * MV, abs=1 * UV)
    assert lower == pytest.approx(LOWER - 1 * MV, abs=1 * UV)


def test_trip_points_negative_loop():
    x = triangle()
    out = comparator_out(x, -20.5 * MV, -31.25 * MV)
    upper, lower = trip_points(x, out, VDD / 2)
    width, centre = loop(upper, lower)
    assert width == pytest.approx(10.75 * MV, abs=1 * UV)
    assert centre == pytest.approx(-25.875 * MV, abs=1 * UV)


def test_trip_points_need_a_crossing_in_each_half():
    x = triangle()
    stuck_high = comparator_out(x, UPPER, -80 * MV)
    with pytest.raises(MeasureError, match="does not cross .* while x falls"):
        trip_points(x, stuck_high, VDD / 2)
    with pytest.raises(MeasureError, match="does not cross .* while x rises"):
        trip_points(x, np.zeros_like(x), VDD / 2)


def test_trip_points_refuse_chatter():
    x = triangle()
    out = comparator_out(x, UPPER, LOWER)
    glitch = np.argmin(np.abs(x[: x.size // 2] - 30 * MV))
    out[glitch] = 0.0
    with pytest.raises(MeasureError, match="3 times while x rises .*chatter"):
        trip_points(x, out, VDD / 2)


def test_trip_points_refuse_inverted_output():
    x = triangle()
    out = comparator_out(x, UPPER, LOWER, inverted=True)
    with pytest.raises(MeasureError, match="does not rise"):
        trip_points(x, out, VDD / 2)


def test_trip_points_need_a_triangle():
    up = np.linspace(-50 * MV, 50 * MV, 101)
    with pytest.raises(MeasureError, match="rising-then-falling"):
        trip_points(up, comparator_out(up, UPPER, LOWER), VDD / 2)

    wobbly = triangle()
    wobbly[20] = wobbly[30]
    with pytest.raises(MeasureError, match="not a rising ramp"):
        trip_points(wobbly, comparator_out(wobbly, UPPER, LOWER), VDD / 2)


def test_trip_point_on_monotonic_ramps():
    up = np.linspace(-50 * MV, 50 * MV, 101)
    out = VDD * np.clip(0.5 + (up - UPPER) / (5 * MV), 0.0, 1.0)
    assert trip_point(up, out, VDD / 2, "rise") == pytest.approx(UPPER, abs=1 * UV)

    down = up[::-1]
    out = VDD * np.clip(0.5 + (down - LOWER) / (5 * MV), 0.0, 1.0)
    assert trip_point(down, out, VDD / 2, "fall") == pytest.approx(LOWER, abs=1 * UV)


def test_trip_point_wrong_edge_or_none_raises():
    up = np.linspace(-50 * MV, 50 * MV, 101)
    out = VDD * np.clip(0.5 + (up - UPPER) / (5 * MV), 0.0, 1.0)
    with pytest.raises(MeasureError, match="does not fall"):
        trip_point(up, out, VDD / 2, "fall")
    with pytest.raises(MeasureError, match="does not rise"):
        trip_point(up, np.full_like(up, VDD), VDD / 2, "rise")
    with pytest.raises(MeasureError, match="direction"):
        trip_point(up, out, VDD / 2, "either")


def test_trip_point_refuses_chatter():
    up = np.linspace(-50 * MV, 50 * MV, 101)
    out = VDD * np.clip(0.5 + (up - UPPER) / (5 * MV), 0.0, 1.0)
    bounced = out.copy()
    bounced[80] = 0.0
    with pytest.raises(MeasureError, match="2 rise crossings"):
        trip_point(up, bounced, VDD / 2, "rise")
    dropped = out.copy()
    dropped[90:] = 0.0
    with pytest.raises(MeasureError, match="back after"):
        trip_point(up, dropped, VDD / 2, "rise")


# Loop

def test_loop_orders():
    width, centre = loop(7.0 * MV, 3.0 * MV)
    assert width == pytest.approx(4.0 * MV)
    assert centre == pytest.approx(5.0 * MV)

    width, centre = loop(-3.0 * MV, -7.0 * MV)
    assert width == pytest.approx(4.0 * MV)
    assert centre == pytest.approx(-5.0 * MV)

    assert loop(2.5 * MV, 2.5 * MV) == pytest.approx((0.0, 2.5 * MV))


def test_loop_refuses_swapped_pair():
    with pytest.raises(MeasureError, match="swapped pair"):
        loop(3.0 * MV, 7.0 * MV)


# Spread of loop widths

def test_spread_known_answer():
    assert spread([62.8 * MV, 145.0 * MV, 109.0 * MV]) == pytest.approx(145.0 / 62.8)


def test_spread_is_largest_over_least_in_either_order():
    assert spread([20.0, 50.0]) == pytest.approx(2.5)
    assert spread([50.0, 20.0]) == pytest.approx(2.5)
    assert spread([30.0, 30.0, 30.0]) == 1.0


@pytest.mark.parametrize("widths", [
    [62.8, None, 109.0],
    [62.8, 0.0, 109.0],
    [62.8, -4.0, 109.0],
    [62.8, float("nan"), 109.0],
    [62.8],
    [],
])
def test_spread_refuses_a_missing_or_non_positive_width(widths):
    with pytest.raises(MeasureError):
        spread(widths)


# Waveform files

def good_rows(tmp_path):
    t = np.linspace(0.0, 4 * NS, 5)
    return write_wrdata(tmp_path / "good.txt", ["time", "v(out)", "v(inp)"],
                        [t, t * 1e8, -t * 1e8])


def test_read_table_columns(tmp_path):
    path = good_rows(tmp_path)
    table = read_table(path)
    assert list(table) == ["time", "v(out)", "v(inp)"]
    assert table["time"] == pytest.approx([0.0, 1 * NS, 2 * NS, 3 * NS, 4 * NS])
    assert table["v(inp)"][-1] == pytest.approx(-0.4)

    chosen = read_table(path, ["V(out)"])
    assert list(chosen) == ["time", "V(out)"]
    assert chosen["V(out)"][1] == pytest.approx(0.1)


def test_read_table_missing_column(tmp_path):
    with pytest.raises(MeasureError, match=r"no column 'v\(outb\)'"):
        read_table(good_rows(tmp_path), ["v(out)", "v(outb)"])


def test_read_table_truncated(tmp_path):
    path = good_rows(tmp_path)
    lines = path.read_text().splitlines()
    lines[-1] = lines[-1][:22]
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError, match=r"line 6: 2 values where .* 3 columns .*truncated"):
        read_table(path)


def test_read_table_garbled(tmp_path):
    path = good_rows(tmp_path)
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace("e-09", "e-O9", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match=r"line 4: '2.00000000e-O9' is not a finite number"):
        read_table(path)


def test_read_table_spliced(tmp_path):
    path = good_rows(tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:4] + lines[2:]) + "\n")
    with pytest.raises(MeasureError, match=r"line 5: time does not increase .*spliced"):
        read_table(path)


def test_read_table_empty_and_missing(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("\n  \n")
    with pytest.raises(MeasureError, match="empty"):
        read_table(empty)
    with pytest.raises(MeasureError, match="not found"):
        read_table(tmp_path / "absent.txt")


def test_read_table_too_short(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text(" time v(out)\n 0.0 1.0\n")
    with pytest.raises(MeasureError, match="1 data rows, at least 2"):
        read_table(path)
    path.write_text(" time v(out)\n")
    with pytest.raises(MeasureError, match="0 data rows"):
        read_table(path)


def test_read_table_header_checks(tmp_path):
    path = tmp_path / "plain.txt"
    path.write_text(" 0.0 1.0\n 1.0 2.0\n")
    with pytest.raises(MeasureError, match="wr_vecnames"):
        read_table(path)
    path.write_text(" time v(out) time v(in)\n 0 1 0 2\n 1 1 1 2\n")
    with pytest.raises(MeasureError, match="repeated column time"):
        read_table(path)


# Logs

def test_read_figures(tmp_path):
    log = tmp_path / "bench.log"
    log.write_text(
        "Circuit: * radial-trip delay bench\n"
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
        "No. of Data Rows : 514\n"
        "tpd_rise            =  3.700000e-09 targ=  1.370000e-08 trig=  1.000000e-08\n"
        "tpd_fall = 4.2e-09\n"
        "iq_ua = 312.5\n"
        "hys00_mv = failed\n"
        "tpd_fall = 4.3E-09\n"
    )
    figures = read_figures(log)
    assert figures == pytest.approx({"tpd_rise": 3.7e-9, "tpd_fall": 4.3e-9, "iq_ua": 312.5})


def test_read_figures_missing(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        read_figures(tmp_path / "absent.log")


def test_window_keeps_both_ends():
    table = {"time": np.array([0.0, 1.0, 2.0, 3.0, 4.0]), "v(d)": np.array([5.0, 6.0, 7.0, 8.0, 9.0])}
    part = window(table, 1.0, 3.0)
    assert list(part["time"]) == [1.0, 2.0, 3.0]
    assert list(part["v(d)"]) == [6.0, 7.0, 8.0]


def test_window_past_the_record_raises():
    table = {"time": np.array([0.0, 1.0, 2.0]), "v(d)": np.array([0.0, 1.0, 2.0])}
    with pytest.raises(MeasureError, match="truncated"):
        window(table, 1.5, 5.0)
    with pytest.raises(MeasureError, match="empty"):
        window(table, 2.0, 1.0)


def test_settling_time_last_entry():
    t = np.linspace(0, 10e-6, 1001)
    current = 40e-6 * (1 - np.exp(-t / 1e-6))
    # 5% band entered at t = -ln(0.05) us
    settled = settling_time(t, current, 40e-6, 0.05, 1e-6)
    assert settled == pytest.approx(-np.log(0.05) * 1e-6 - 1e-6, rel=1e-3)


def test_settling_time_counts_a_late_excursion():
    t = np.linspace(0, 10e-6, 1001)
    current = np.full_like(t, 40e-6)
    current[(t > 4e-6) & (t < 5e-6)] = 30e-6
    assert settling_time(t, current, 40e-6, 0.05, 1e-6) == pytest.approx(4e-6, abs=2e-8)


def test_settling_time_before_start_is_negative():
    t = np.linspace(0, 10e-6, 1001)
    current = np.where(t < 0.5e-6, 0.0, 40e-6)
    assert settling_time(t, current, 40e-6, 0.05, 1e-6) == pytest.approx(-0.5e-6, abs=2e-8)


def test_settling_time_unsettled_raises():
    t = np.linspace(0, 10e-6, 1001)
    with pytest.raises(MeasureError):
        settling_time(t, 40e-6 * t / t[-1] * 0.5, 40e-6, 0.05, 1e-6)
