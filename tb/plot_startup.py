# Foyl start-up plot from the cal bench's trace: vctrl and ring / 2 through the sequencer's steps.
import csv
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

STEPS = {1: "bias", 2: "preset", 3: "band", 4: "align", 5: "tap lock", 6: "trim", 7: "align",
         8: "close", 9: "locked"}


def main(trace, png, title):
    t, v, f, st = [], [], [], []
    with open(trace) as fh:
        for r in csv.DictReader(fh):
            t.append(float(r["t_us"]))
            v.append(float(r["vctrl"]))
            f.append(float(r["f_in_mhz"]))
            st.append(int(r["state"]))
    if len(t) < 10:
        print("plot_startup: trace too short", file=sys.stderr)
        return 1
    fig, (a1, a2) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.2))
    a1.plot(t, v, lw=0.8)
    a1.set_ylabel("vctrl (V)")
    a2.plot(t, f, lw=0.8)
    a2.set_ylabel("ring / 2 (MHz)")
    a2.set_xlabel("time from reset release (us)")
    edges = [i for i in range(1, len(st)) if st[i] != st[i - 1]]
    for i in edges:
        for a in (a1, a2):
            a.axvline(t[i], color="0.7", lw=0.5)
        if st[i] not in (4, 7):        # the alignments last a few ref cycles: unlabelled
            a2.text(t[i] + 0.1, 20, STEPS.get(st[i], str(st[i])), fontsize=7, rotation=90,
                    va="bottom")
    a1.set_title(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(png, dpi=110)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1], sys.argv[2], sys.argv[3]))
