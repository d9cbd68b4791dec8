#!/usr/bin/env python3
"""Collects the model's records (make model-records) into CSV files.

usage: python3 model/records.py FOLDER
FOLDER holds the signoff sim folders supply/, temp/ (bench model_sweep) and pa_supply/, pa_temp/ (bench pa). Writes
FOLDER/model_supply.csv, model_temp.csv, model_wcnt.csv and pa.csv, one row a run, each with the run's supply and
temperature from its header. A run folder without its figures fails with its name.
"""
import csv
import glob
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model.benchdata import BenchDataError, values  # noqa: E402

MODEL = ["pout_model_dbm", "pae_model_pct", "pdc_model_mw", "ron_ohm", "ion_ma", "cd_0v_pf", "cd_vdd_pf", "rd_ohm",
         "pdrv_mw", "duty_model_pct", "tdrv_ns", "tau_vcg_fast_ns", "tau_vbb_slow_ns", "wake_model_ns"]
WAKE = [f"wake_w{count}_ns" for count in range(8)]
PA = ["pout_dbm", "pae_pct", "pdc_mw", "pdrv_mw", "duty_pct_p", "duty_pct_n"]


class RecordError(Exception):
    pass


def figures(run, log, names):
    """The named 'name = number' figures of a run's log; a run without them fails with its name."""
    try:
        found = values(os.path.join(run, log))
    except BenchDataError as e:
        raise RecordError(str(e)) from None
    missing = [name for name in names if name not in found]
    if missing:
        raise RecordError(f"{run}: no {', '.join(missing)}")
    return found


def corner(folder):
    """(vdd, temp) of a run from the header signoff wrote for it (header.spice or run.sp)."""
    for name in ("header.spice", "run.sp"):
        path = os.path.join(folder, name)
        if os.path.exists(path):
            text = open(path).read()
            vdd = re.findall(r"(?m)^\.param vdd=(\S+)", text)
            temp = re.search(r"(?m)^\.temp (\S+)", text)
            if vdd and temp:
                return float(vdd[-1]), float(temp[1])
    raise RecordError(f"{folder}: no header with .param vdd and .temp")


def runs(folder, bench):
    found = sorted(glob.glob(os.path.join(folder, "spec", bench, "*")))
    found = [f for f in found if os.path.isdir(f)]
    if not found:
        raise RecordError(f"{folder}: no runs of bench {bench}")
    return found


def write(path, header, rows):
    with open(path, "w", newline="") as f:
        out = csv.writer(f)
        out.writerow(header)
        out.writerows(sorted(rows))
    print(f"wrote {path} ({len(rows)} rows)")


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    top = argv[1]
    try:
        wcnt_rows = []
        for part in ("supply", "temp"):
            rows = []
            for run in runs(os.path.join(top, part), "model_sweep"):
                vdd, temp = corner(run)
                found = figures(run, "command.log", MODEL + WAKE)
                rows.append([vdd, temp] + [found[name] for name in MODEL])
                if part == "supply" and abs(vdd - 1.05) < 1e-9:
                    wcnt_rows = [[vdd, temp, count, found[name]] for count, name in enumerate(WAKE)]
            write(os.path.join(top, f"model_{part}.csv"), ["vdd_v", "temp_c"] + MODEL, rows)
        if not wcnt_rows:
            raise RecordError(f"{top}/supply: no run at 1.05 V for the WCNT sweep")
        write(os.path.join(top, "model_wcnt.csv"), ["vdd_v", "temp_c", "wcnt", "wake_model_ns"], wcnt_rows)
        rows = []
        for part in ("pa_supply", "pa_temp"):
            for run in runs(os.path.join(top, part), "pa"):
                vdd, temp = corner(run)
                found = figures(run, "post.log", PA)
                rows.append([vdd, temp] + [found[name] for name in PA])
        write(os.path.join(top, "pa.csv"), ["vdd_v", "temp_c"] + PA, rows)
    except (RecordError, OSError) as e:
        print(f"records: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
