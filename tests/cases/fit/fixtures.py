#!/usr/bin/env python3

import argparse
import re
import shutil
import sys
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
SCRIPT = HERE.relative_to(ROOT) / Path(__file__).name
POINT = "tt_1v98_m40"
ROWS_AROUND = 3  # kept beyond the two samples that bracket a crossing

COPIED = [
    "nfet_iv/conductance.dat",
    "pfet_iv/conductance.dat",
    "nfet_cap/capacitance.txt",
    "pfet_cap/capacitance.txt",
    "nfet_mismatch/mismatch.txt",
    "pfet_mismatch/mismatch.txt",
    "latch/latch_p_outn.dat",
    "latch/latch_n_outn.dat",
    "latch/latch_p_outp.dat",
    "latch/latch_n_outp.dat",
]
DELAY = "delay/delay_0.dat"
DELAY_COLUMNS = ["time", "v(outp0)", "v(outn0)", "v(outp1)", "v(outn1)"]


def fail(message):
    sys.exit(f"fixtures.py: {message}")


def deck_constant(name):
    text = (ROOT / "src/fit/deck.rs").read_text()
    found = re.search(rf"^pub const {name}: f64 = ([^;]+);", text, re.MULTILINE)
    if not found:
        fail(f"no {name} in src/fit/deck.rs")
    return float(found.group(1))


# CROSSINGS
# Same tests and interpolation as crossing() in src/fit/cell.rs, so the times compare bit for bit
def crossings(rows, column, level):
    found = []
    for index in range(1, len(rows)):
        a, b = rows[index - 1][column], rows[index][column]
        rising = a < level and b >= level
        falling = a > level and b <= level
        if rising or falling:
            t0, t1 = rows[index - 1][0], rows[index][0]
            found.append((rising, t0 + (level - a) * (t1 - t0) / (b - a), index))
    return found


# Same search as sample_crossing() in tests/fit.rs
def sample_crossing(rows, column, rising, start, level):
    for row in rows:
        past = row[column] >= level if rising else row[column] <= level
        if row[0] >= start and past:
            return row[0]
    return None


# DELAY WAVEFORM
def trim(lines, vdd):
    first_swap = deck_constant("FIRST_SWAP")
    second_swap = deck_constant("SECOND_SWAP")
    stop = deck_constant("STOP")
    level = vdd / 2

    header, body = lines[0], [line for line in lines[1:] if line.strip()]
    if header.split() != DELAY_COLUMNS:
        fail(f"{DELAY} has columns {header.split()}")
    rows = [[float(field) for field in line.split()] for line in body]
    if any(len(row) != len(DELAY_COLUMNS) for row in rows):
        fail(f"{DELAY} has a short row")
    if rows[-1][0] < stop - 1e-12:
        fail(f"{DELAY} ends at {rows[-1][0]} s, before {stop} s")

    before = max(index for index, row in enumerate(rows) if row[0] < first_swap)
    kept = {before, len(rows) - 1}
    for column in range(1, len(DELAY_COLUMNS)):
        for _, _, index in crossings(rows, column, level):
            low = max(index - 1 - ROWS_AROUND, 0)
            high = min(index + ROWS_AROUND, len(rows) - 1)
            kept.update(range(low, high + 1))
    kept = sorted(kept)
    short = [rows[index] for index in kept]

    # CHECKS ON THE TRIMMED ROWS
    if short[-1] != rows[-1]:
        fail("the last sample was dropped")
    if max(index for index, row in enumerate(short) if row[0] < first_swap) != kept.index(before):
        fail("the last sample before the first swap moved")
    for column in range(1, len(DELAY_COLUMNS)):
        full = [(rising, at) for rising, at, _ in crossings(rows, column, level)]
        trimmed = [(rising, at) for rising, at, _ in crossings(short, column, level)]
        if full != trimmed:
            fail(f"{DELAY_COLUMNS[column]} crosses at {trimmed} after trimming, {full} before")
        if len(full) != 2:
            fail(f"{DELAY_COLUMNS[column]} crosses VDD/2 {len(full)} times, expected 2")
        for rising, at in full:
            start = second_swap if at >= second_swap else first_swap
            whole = sample_crossing(rows, column, rising, start, level)
            part = sample_crossing(short, column, rising, start, level)
            if whole != part:
                fail(f"{DELAY_COLUMNS[column]} first sample past VDD/2 after {start} s moved")
    return [header] + [body[index] for index in kept], len(rows)


# FIXTURES
def main():
    parser = argparse.ArgumentParser(description="copy one point of an alytune fit run into the fixtures")
    parser.add_argument("fit_dir", type=Path, help="the --out folder of alytune fit")
    fit_dir = parser.parse_args().fit_dir
    result = fit_dir / f"{POINT}.toml"
    runs = fit_dir / "runs" / POINT

    try:
        result_text = result.read_text()
    except OSError as error:
        fail(f"cannot read {result}: {error}")
    first = result_text.splitlines()[0]
    if not first.startswith("# written by alytune fit from "):
        fail(f"{result} does not start with the alytune fit line")
    design = first.removeprefix("# written by alytune fit from ")
    vdd = tomllib.loads(result_text)["point"]["vdd"]
    stamp = f"* written by {SCRIPT} from the {POINT} run of alytune fit {design}"

    outputs = {}
    for name in COPIED + [DELAY]:
        try:
            lines = (runs / name).read_text().splitlines()
        except OSError as error:
            fail(f"cannot read {runs / name}: {error}")
        if not lines or lines[0].startswith("*"):
            fail(f"{runs / name} is empty or already stamped")
        outputs[name] = lines
    outputs[DELAY], full_rows = trim(outputs[DELAY], vdd)

    shutil.rmtree(HERE / POINT, ignore_errors=True)
    (HERE / f"{POINT}.toml").write_text(result_text)
    for name, lines in outputs.items():
        note = f", {len(lines) - 1} of {full_rows} rows near the VDD/2 crossings" if name == DELAY else ""
        path = HERE / POINT / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join([stamp + note] + lines) + "\n")
        print(f"{path.relative_to(ROOT)}: {path.stat().st_size} bytes")


if __name__ == "__main__":
    main()
