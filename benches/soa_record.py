#!/usr/bin/env python3
"""Safe-operating-area warnings of the kit's hv MOS models over a transient, counted device by device."""
import re
import sys

# PSP103's own check, which the kit's hv cards switch on with SWSOA=1
WARNING = re.compile(r"n\.(\S+?)\.n(sg13_hv_[np]mos): PSP103VA: (\w+)=(\S+) has exceeded (\w+)=(\S+)")
TRANSIENT = "Initial Transient Solution"
FINISHED = re.compile(r"No\. of Data Rows\s*:\s*\d+")


class RecordError(Exception):
    """A log that does not show a finished transient."""


def summarize(lines):
    """Warnings of each quantity of each device after the operating point, and their limits.

    The operating-point search is left out, because its iterates reach hundreds of volts."""
    devices = {}
    warnings = 0
    started = finished = False
    for line in lines:
        if TRANSIENT in line:
            started = True
        if FINISHED.search(line):
            finished = True
        if not started:
            continue
        for device, model, quantity, value, limit_name, limit in WARNING.findall(line):
            if limit_name.lower() != f"{quantity.lower()}_max":
                raise RecordError(f"unexpected limit {limit_name} for {quantity}")
            float(value)
            warnings += 1
            entry = devices.setdefault(device, {"model": model, "over": {}})
            count, _ = entry["over"].get(quantity, (0, 0.0))
            entry["over"][quantity] = (count + 1, float(limit))
    if not started:
        raise RecordError(f"the log has no line '{TRANSIENT}'")
    if not finished:
        raise RecordError("the log shows no finished transient (no 'No. of Data Rows' line)")
    return devices, warnings


def report(devices, warnings):
    lines = []
    for device in sorted(devices):
        entry = devices[device]
        parts = [f"{quantity} > {limit:g} V ({count})"
                 for quantity, (count, limit) in sorted(entry["over"].items())]
        lines.append(f"# soa {device} ({entry['model']}): " + ", ".join(parts))
    lines.append(f"soa_devices = {len(devices)}")
    lines.append(f"soa_warnings = {warnings}")
    return lines


def main():
    try:
        devices, warnings = summarize(sys.stdin)
    except (RecordError, ValueError) as error:
        raise SystemExit(f"soa_record: {error}")
    print("\n".join(report(devices, warnings)))


if __name__ == "__main__":
    main()
