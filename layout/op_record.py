# Operating-point record reader
import csv
import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RECORD = os.path.join(ROOT, "doc", "op.csv")
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")


def largest_currents(block, devices, path=RECORD):
    """{key: largest current in uA over the five corners} for each key's device of block in the record.

    Stops the script when the record, a row or a corner is missing, or a value is no number.
    """
    def stop(text):
        sys.exit(f"{block}: {os.path.relpath(path, ROOT)}: {text}; run make op to write the record again")

    # read the record, skipping the generator's comment line
    try:
        with open(path, newline="") as handle:
            table = [row for row in csv.reader(handle) if row and not row[0].startswith("#")]
    except OSError as error:
        stop(f"cannot be read ({error.strerror})")
    if not table or table[0][:2] != ["quantity", "unit"]:
        stop("has no header row starting with quantity,unit")
    header = table[0]
    missing = [corner for corner in CORNERS if corner not in header]
    if missing:
        stop(f"has no column for {', '.join(missing)}")

    # take each device's row and its largest corner
    currents = {}
    for key, device in devices.items():
        quantity = f"{block}.{device} current"
        rows = [row for row in table[1:] if row[0] == quantity]
        if len(rows) != 1:
            stop(f"has {len(rows)} rows for '{quantity}', not one")
        row = rows[0]
        if len(row) != len(header):
            stop(f"row '{quantity}' has {len(row)} fields against {len(header)} in the header")
        if row[1] != "uA":
            stop(f"row '{quantity}' is in '{row[1]}', not uA")
        values = []
        for corner in CORNERS:
            text = row[header.index(corner)]
            try:
                value = float(text)
            except ValueError:
                value = math.nan
            if not math.isfinite(value) or value <= 0:
                stop(f"row '{quantity}' holds '{text}' at {corner}, not a positive current")
            values.append(value)
        currents[key] = max(values)
    return currents
