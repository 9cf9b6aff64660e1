"""model_plot.py: the datasheet's plot of the Verilog-A model's code sweep.

Reads the code x frequency tables that the model bench (benches/model.tcl)
writes into its run folder, model_sweep.txt (the model, 4 to 7 GHz in 10 MHz
steps) and transistor_sweep.txt (the extracted transistors at 4.5 to 6.5 GHz),
and draws S21 and S11 of the model at the eight codes, with the transistors'
points over them. `make model-record` runs the bench at tt and this script.

usage: python3 doc/model_plot.py RUN_FOLDER OUT.png CORNER
"""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_table(path):
    """code -> list of (f GHz, S21 dB, S11 dB); fails on a missing or garbled file."""
    out = {}
    with open(path) as fh:
        for n, line in enumerate(fh, 1):
            if line.startswith("#") or not line.strip():
                continue
            words = line.split()
            if len(words) != 4:
                raise SystemExit(f"model_plot: {path}:{n} is not 'code f s21 s11': {line!r}")
            code, f, s21, s11 = int(words[0]), float(words[1]), float(words[2]), float(words[3])
            out.setdefault(code, []).append((f, s21, s11))
    if sorted(out) != list(range(8)):
        raise SystemExit(f"model_plot: {path} does not hold the eight codes: {sorted(out)}")
    return out


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: python3 doc/model_plot.py RUN_FOLDER OUT.png CORNER")
    run, out, corner = sys.argv[1:]
    model = read_table(f"{run}/model_sweep.txt")
    trans = read_table(f"{run}/transistor_sweep.txt")
    fig, (a21, a11) = plt.subplots(1, 2, figsize=(9, 3.6), dpi=90)
    cmap = plt.get_cmap("viridis")
    for code in range(8):
        col = cmap(code / 7)
        f, s21, s11 = zip(*model[code])
        a21.plot(f, s21, color=col, lw=1.1, label=f"code {code}")
        a11.plot(f, s11, color=col, lw=1.1)
        ft, t21, t11 = zip(*trans[code])
        a21.plot(ft, t21, "o", color=col, ms=3, mfc="none")
        a11.plot(ft, t11, "o", color=col, ms=3, mfc="none")
    for ax, name in ((a21, "S21 (dB)"), (a11, "S11 (dB)")):
        ax.set_xlabel("frequency (GHz)")
        ax.set_ylabel(name)
        ax.grid(True, lw=0.3)
        ax.axvline(5.5, color="grey", lw=0.5)
    a21.set_ylim(bottom=max(a21.get_ylim()[0], 0))
    a21.legend(fontsize=6, ncol=2, loc="lower center")
    fig.suptitle(f"aretank Verilog-A model (lines) and extracted transistors (circles), {corner}, "
                 "model bench", fontsize=9)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    main()
