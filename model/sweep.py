# ----------------------------------------------------------------------------
# sweep.py                   Table of the model's long record
# ----------------------------------------------------------------------------

import csv
import json
import sys
from pathlib import Path


def state_name(entry):
    return f"code{entry['code']}_fine{entry['fine']}_att{entry['att']}"


def corner_rows(folder, corner):
    """Rows of one corner's record, or one failure row with the run's last words."""
    run = folder / "spec" / "model" / corner
    record, parameters = run / "model_record.csv", run / "model_parameters.json"
    if not (record.is_file() and parameters.is_file()):
        log = run / "command.log"
        reason = log.read_text(errors="replace").strip().splitlines()[-1] if log.is_file() and log.stat().st_size else "no run"
        return [], [f"| {corner} | failed | {reason} |"]

    fits = {state_name(entry): entry for entry in json.loads(parameters.read_text())["states"]}
    rows = []
    with open(record) as stream:
        for entry in csv.DictReader(stream):
            fit = fits[entry["state"]]
            evm = [value for key, value in entry.items() if key.startswith("evm_")]
            vga, driver = fit["vga"], fit["driver"]
            attenuator = fit.get("attenuator", {}).get("saturation", float("inf"))
            rows.append(f"| {corner} | {entry['state']} | {float(entry['op1db_dbm']):.2f} | " + " | ".join(evm)
                        + f" | {vga['saturation']:.3f} | {vga['smoothness']:.2f} | {driver['saturation']:.3f}"
                        + f" | {driver['smoothness']:.2f} | {driver['power']:.2f} | {attenuator:.3f} |")
    return rows, [f"| {corner} | passed | |"]


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m model.sweep OUT_FOLDER CORNER[,CORNER...]")
    folder, corners = Path(sys.argv[1]), sys.argv[2].split(",")
    header = None
    results, runs = [], []
    for corner in corners:
        rows, status = corner_rows(folder, corner)
        results += rows
        runs += status
        record = folder / "spec" / "model" / corner / "model_record.csv"
        if header is None and record.is_file():
            header = record.read_text().splitlines()[0].split(",")

    backoffs = [name.removeprefix("evm_").removesuffix("db") for name in header or [] if name.startswith("evm_")]
    lines = ["# Model sweep", "", "| corner | status | reason |", "|---|---|---|", *runs, ""]
    if results:
        lines += ["| corner | state | op1dB (dBm) | " + " | ".join(f"EVM {level} dB (dB)" for level in backoffs)
                  + " | VGA A_sat (V) | VGA p | driver A_sat (V) | driver p | driver AM-PM power | attenuator A_sat (V) |",
                  "|" + "---|" * (9 + len(backoffs)), *results, ""]
    (folder / "model_sweep.md").write_text("\n".join(lines))

    # every corner's AM-AM and AM-PM points in one file
    curves = [folder / "spec" / "model" / corner / "model_amam.csv" for corner in corners]
    texts = [path.read_text().splitlines() for path in curves if path.is_file()]
    if texts:
        merged = texts[0][:1] + [line for text in texts for line in text[1:]]
        (folder / "model_sweep_amam.csv").write_text("\n".join(merged) + "\n")
    print("\n".join(lines))
    if any("failed" in row for row in runs):
        sys.exit(1)


if __name__ == "__main__":
    main()
