import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

KEYS = ("since", "phase_error", "sequencer", "synced")


def wake_cases(record, idle_words):
    """The traces after ck_en rises of every wake from an idle of the given length, by host offset."""
    cases = []
    for run in record.get("runs", []):
        for cycle in run.get("cycles", []):
            if not cycle.get("woke") or cycle.get("idle_words") != idle_words:
                continue
            after = cycle.get("after") or []
            missing = [key for key in KEYS if not after or key not in after[0]]
            if missing:
                raise ValueError(f"a wake trace lacks {', '.join(missing) or 'its records'}")
            row = [row for row in record.get("rows", []) if row["host_ppm"] == run["host_ppm"]
                   and row["idle_words"] == idle_words and row["applied_error_ppm"] == cycle["applied_error_ppm"]]
            if len(row) != 1:
                raise ValueError("a wake trace has no single summary row")
            cases.append({"host_ppm": run["host_ppm"], "applied_error_ppm": cycle["applied_error_ppm"],
                          "slipped": bool(row[0]["slipped"]),
                          **{key: [entry[key] for entry in after] for key in KEYS}})
    if not cases:
        raise ValueError(f"no wake from an idle of {idle_words} words")
    return cases


def first_synced(case):
    return next((since for since, synced in zip(case["since"], case["synced"]) if synced), None)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", type=Path, help="wake.json of one model bench run")
    parser.add_argument("output", type=Path)
    parser.add_argument("--idle-words", type=int, default=1250)
    parser.add_argument("--words", type=int, default=96)
    parser.add_argument("--label", default="")
    args = parser.parse_args()

    try:
        cases = wake_cases(json.loads(args.record.read_text()), args.idle_words)
    except (OSError, ValueError, KeyError, TypeError) as error:
        print(f"plot_wake: {error}", file=sys.stderr)
        return 1

    figure, axis = plt.subplots(figsize=(7, 3.4))
    for case in cases:
        shown = [k for k, since in enumerate(case["since"]) if since <= args.words]
        synced = first_synced(case)
        label = (f"host {case['host_ppm']:+.0f} ppm, held {case['applied_error_ppm']:+.1f} ppm off, "
                 + (f"checker synced at word {synced}" if synced is not None else "checker not synced")
                 + (", one bit slipped" if case["slipped"] else ""))
        axis.plot([case["since"][k] for k in shown], [case["phase_error"][k] for k in shown], linewidth=0.9,
                  label=label)
    for edge, name, colour in ((8, "frozen words end", "grey"), (16, "raised gain ends", "grey"),
                               (32, "wake limit", "red")):
        axis.axvline(edge, color=colour, linewidth=0.6, linestyle=":")
        axis.annotate(name, (edge + 0.5, 0.02), xycoords=("data", "axes fraction"), fontsize=6, rotation=90)
    axis.set_xlabel(f"words after ck_en rises (8 ns), idle of {args.idle_words} words")
    axis.set_ylabel("sampling point from eye centre (UI)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=6, loc="lower right")
    if args.label:
        figure.suptitle(args.label, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main())
