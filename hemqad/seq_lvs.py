"""LVS of the routed sequencer: netgen's mismatched nets, devices and pins, from its report and JSON."""

import argparse
import json
import sys
from pathlib import Path

from .flow import read_text
from .linearity import MeasurementError

TOP = "qdac_seq"
REPORT, RECORDS, LOG = "lvs.out", "lvs.json", "compare.log"

KEYS = {"name", "devices", "nets", "badnets", "badelements", "pins", "properties"}
UNPAIRED = "(no matching "

MATCH = "Circuits match uniquely."
FAILURES = {
    "Netlists do not match.",
    "Circuits match uniquely with port errors.",
    "Top level cell failed pin matching.",
    "Subcell(s) failed matching.",
    "Property errors were found.",
}
HEADINGS = {"The following cells had property errors:", "The following subcells failed to match:"}
NOTES = {"", ".", "Port matching may fail to disambiguate symmetries."}


def verdict(report):
    """True for a unique match and False for a failed one.

    Any other final result is an error, a match with symmetries too, because netgen could not then
    tell which of two alike nets is which.
    """
    lines = report.splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith("Final result:")]
    if len(starts) != 1:
        raise MeasurementError(f"the report has {len(starts)} final results")
    first = starts[0]
    result = lines[first].removeprefix("Final result:").strip()
    if result != MATCH and result not in FAILURES:
        raise MeasurementError(f"undecided or unknown final result {result!r}")

    failed = result != MATCH
    listing = False
    for line in lines[first + 1:]:
        if listing and line.startswith(" ") and line.strip():
            continue
        listing = line in HEADINGS
        if listing or line in FAILURES:
            failed = True
        elif line not in NOTES:
            raise MeasurementError(f"unparsed line after the final result: {line!r}")
    return not failed


def pair(value, what):
    if not (isinstance(value, list) and len(value) == 2):
        raise MeasurementError(f"{what} is not a pair of circuits: {str(value)[:80]}")
    return value


def named(side, what):
    """Names in one circuit's side of a fragment, without netgen's placeholders."""
    if not isinstance(side, list):
        raise MeasurementError(f"{what} is not a list")
    names = []
    for entry in side:
        if not (isinstance(entry, list) and entry and isinstance(entry[0], str)):
            raise MeasurementError(f"{what} holds {str(entry)[:80]}")
        if not entry[0].startswith(UNPAIRED):
            names.append(entry[0])
    return names


def totals(record, cell):
    """Devices by class and the net count of each circuit, or None where netgen gives none."""
    if "devices" not in record:
        return None
    sides = []
    for side in pair(record["devices"], f"devices of {cell}"):
        counts = {}
        for entry in side:
            if not (isinstance(entry, list) and len(entry) == 2 and isinstance(entry[0], str)
                    and isinstance(entry[1], int) and not isinstance(entry[1], bool)):
                raise MeasurementError(f"a device count of {cell} reads {str(entry)[:80]}")
            counts[entry[0]] = counts.get(entry[0], 0) + entry[1]
        sides.append(counts)
    nets = pair(record.get("nets"), f"nets of {cell}")
    if not all(isinstance(count, int) and not isinstance(count, bool) for count in nets):
        raise MeasurementError(f"the net counts of {cell} read {nets}")
    return sides, nets


def cell_mismatches(record):
    """Mismatches netgen lists for one compared cell.

    Each fragment of nets or devices counts its larger side, each pin without a partner counts once,
    and each instance with property errors once.
    """
    if not isinstance(record, dict) or not record:
        raise MeasurementError(f"a cell's record reads {str(record)[:80]}")
    unknown = set(record) - KEYS
    if unknown:
        raise MeasurementError(f"unknown keys {sorted(unknown)} in a cell's record")
    name = pair(record.get("name", ["a device class"] * 2), "a cell's name")
    if not all(isinstance(part, str) for part in name):
        raise MeasurementError(f"a cell's name reads {name}")
    cell = "/".join(name)

    count = 0
    for key in ("badnets", "badelements"):
        fragments = record.get(key, [])
        if not isinstance(fragments, list):
            raise MeasurementError(f"{key} of {cell} is not a list")
        for fragment in fragments:
            first, second = pair(fragment, f"a fragment of {key} of {cell}")
            count += max(len(named(first, key)), len(named(second, key)))

    for side in pair(record.get("pins", [[], []]), f"pins of {cell}"):
        if not (isinstance(side, list) and all(isinstance(pin, str) for pin in side)):
            raise MeasurementError(f"the pins of {cell} are not names")
        count += sum(pin.startswith(UNPAIRED) for pin in side)

    properties = record.get("properties", [])
    if not isinstance(properties, list):
        raise MeasurementError(f"properties of {cell} is not a list")
    count += len(properties)

    counted = totals(record, cell)
    if counted and count == 0:
        (devices1, devices2), (nets1, nets2) = counted
        if devices1 != devices2 or nets1 != nets2:
            raise MeasurementError(f"netgen's totals for {cell} differ, but it lists no mismatch")
    return count


def top_record(records):
    if not (isinstance(records, list) and records):
        raise MeasurementError("the JSON holds no compared cells")
    top = records[-1]
    if not isinstance(top, dict) or top.get("name") != [TOP, TOP]:
        raise MeasurementError(f"the last compared cell is not {TOP} in both circuits")
    counted = totals(top, TOP)
    if counted is None or not all(sum(side.values()) for side in counted[0]):
        raise MeasurementError(f"{TOP} has no devices in one of the circuits")
    return top


def mismatches(report, records_text):
    """Mismatched nets, devices and pins, which must agree with netgen's final result."""
    matched = verdict(report)
    try:
        records = json.loads(records_text)
    except json.JSONDecodeError as error:
        raise MeasurementError(f"netgen's JSON does not parse: {error}") from None
    top_record(records)
    count = sum(cell_mismatches(record) for record in records)
    if matched and count:
        raise MeasurementError(f"netgen reports a match but lists {count} mismatches")
    if not matched and not count:
        raise MeasurementError("netgen reports no match but lists no mismatch")
    return count


def measure(folder):
    errors = [line for line in read_text(folder / LOG).splitlines() if line.lstrip().startswith("Error")]
    if errors:
        raise MeasurementError(f"netgen: {errors[0].strip()}")
    return mismatches(read_text(folder / REPORT), read_text(folder / RECORDS))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="LVS folder of the flow's run")
    arguments = parser.parse_args(argv)
    try:
        count = measure(arguments.folder)
    except MeasurementError as error:
        sys.exit(f"seq_flow: {error}")
    print(f"lvs_mismatches = {count}")


if __name__ == "__main__":
    main()
