# plots.py: the datasheet's curves of aretank and of its 5.8 GHz variant
# aretank58, as small PNGs (doc/plots.md), from the tables that the bench runs
# write into their run folders.
#
#   python doc/plots.py --curves RUNS/curves/spec/curves --hbm-wave FILE --out doc
#   python doc/plots.py --curves RUNS/curves58/spec/curves --product aretank58 --out doc
#
# --curves   the curves bench's run folders, one a corner (CORNER/curves_*.txt,
#            written by benches/curves.tcl under signoff sim, and the deck
#            CORNER/curves.sp, whose title names the top cell and the centre)
# --product  a variant's top cell, aretank followed by its suffix (aretank58):
#            the variant's curves alone, s_params58.png and zesd_codes58.png,
#            each titled with the product and the centre frequency of its run,
#            the bars its configuration's rows (signoff/aretank58.toml); the
#            waveform options are left out. Without it, the run must be of
#            aretank and every waveform option is given
# --hbm-wave time, then the pad, X and M1's gate voltages to VSS of the 1 kV
#            PS zap (ngspice wrdata with wr_singlescale and wr_vecnames), from
#            the hbm bench's run folder; a cells.spice beside it tells whether
#            the netlist was extracted, the deck hbm.sp the zap's level
# --hbm2k-wave  the same from the hbm_2k bench's run folder (2 kV)
# --cdm-wave time, then the pad, VDD and M1's gate voltages to VSS of a CDM
#            discharge (cdm_wave.txt) from a cdm bench's run folder (make plots:
#            cdm_m500), its level from the deck cdm.sp beside it
# --out      where the PNGs go
#
# Draws:
#   s_params.png  S21 and S11 against frequency at the trimmed code, tt, ss_hot
#                 and ff_cold
#   nf.png        NF against frequency at the trimmed code, the same corners
#   zesd_codes.png  |Z_ESD| at 5.5 GHz against the code, the five corners, the
#                 trimmed code of each marked
#   s_params58.png, zesd_codes58.png  with --product aretank58: the same two
#                 at its centre (5.8 GHz), S21 and S11 at the five corners
#   hbm_ps.png    the 1 kV PS zap at tt: pad, X and M1's gate against time
#   hbm_ps_2k.png the 2 kV PS zap at tt, the same
#   cdm_m500.png  the -500 V CDM discharge at tt: pad, VDD and M1's gate
#                 and the pad arm's up- and down-diode currents against time
#                 (cdm_LEVEL.png for another level's run)
# Each picture's title names the run that made it (bench, corners, netlist,
# date). The bars drawn are the locked rows' (signoff/aretank.limits.toml),
# on the CDM and 2 kV plots the project's own rows' (signoff/
# aretank_own.toml), and on a variant's its configuration's rows. The centre
# frequency of the bars' words, the dotted vertical and the |Z_ESD| axis is
# the run's (the deck's title and the tables' headers, which must agree).
# `make plots` runs the benches and this script with matplotlib from a venv
# under build/. A missing or garbled table, corner or column stops it.
import argparse
import os
import re
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
CORNERS_3 = ["tt", "ss_hot", "ff_cold"]
CORNERS_5 = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red",
           "ff_cold": "tab:cyan", "ff_hot": "tab:orange"}
FIGSIZE = (6.4, 3.4)
DPI = 100
MAX_BYTES = 100_000


def fail(msg):
    sys.exit(f"plots: {msg}")


def read_table(path, columns):
    """A curves table: its header comments and its rows of floats. The last
    comment line must name exactly the expected columns."""
    if not os.path.isfile(path):
        fail(f"no table {path}")
    head, rows = [], []
    with open(path) as fh:
        for line in fh:
            line = line.strip()
            if not line:
                continue
            if line.startswith("#"):
                head.append(line[1:].strip())
                continue
            words = line.split()
            if len(words) != len(columns):
                fail(f"{path}: a row of {len(words)} numbers, not {len(columns)}: '{line}'")
            try:
                row = [float(w) for w in words]
            except ValueError:
                fail(f"{path}: no number in '{line}'")
            if any(v != v or v in (float("inf"), float("-inf")) for v in row):
                fail(f"{path}: nan or inf in '{line}'")
            rows.append(row)
    if not head or head[-1].split() != columns:
        fail(f"{path}: columns are not '{' '.join(columns)}'")
    if not rows:
        fail(f"{path}: no rows")
    return head, list(zip(*rows))


def run_label(head, path):
    """(corner text, netlist, date, trimmed code, centre in GHz) from a
    table's header."""
    m = re.match(r"bench curves, corner (\S+) \(.*\), netlist (\w+)$", head[0])
    d = re.search(r"written (\d{4}-\d\d-\d\d)", head[1]) if len(head) > 1 else None
    c = re.match(r"trimmed code (\d) \(the exact pick: highest S21 at (\S+) GHz\)$", head[2]) if len(head) > 2 else None
    if not (m and d and c):
        fail(f"{path}: no bench, corner, netlist, date, code or centre in its header")
    return m.group(1), m.group(2), d.group(1), int(c.group(1)), ghz(c.group(2), path)


def ghz(text, path):
    try:
        f = float(text)
    except ValueError:
        fail(f"{path}: no frequency in '{text}'")
    if not 0 < f < 100:
        fail(f"{path}: a centre of {text} GHz")
    return f


def run_product(folder, corner):
    """(top cell, centre in GHz) from the title of the deck that the curves
    bench wrote beside its tables: '* TOP curves at CORNER, F GHz'."""
    path = os.path.join(folder, corner, "curves.sp")
    if not os.path.isfile(path):
        fail(f"no deck {path}")
    with open(path) as fh:
        m = re.match(r"^\* (\w+) curves at (\S+), (\S+) GHz$", fh.readline().rstrip("\n"))
    if not m:
        fail(f"{path}: its title names no top cell, corner or centre")
    if m.group(2) != corner:
        fail(f"{path} is of corner {m.group(2)}")
    return m.group(1), ghz(m.group(3), path)


def product_rows(product):
    """A variant's rows s21, s11 and zesd from its configuration
    (signoff/PRODUCT.toml), the bars of its plots."""
    path = os.path.join(ROOT, "signoff", f"{product}.toml")
    if not os.path.isfile(path):
        fail(f"no configuration {path} of {product}")
    with open(path, "rb") as fh:
        rows = {r["name"]: r for r in tomllib.load(fh).get("spec", [])}
    for name, key in (("s21", "min"), ("s11", "max"), ("zesd", "min")):
        if name not in rows or key not in rows[name]:
            fail(f"{path} has no {key} for row {name}")
    return rows


def limits():
    with open(os.path.join(ROOT, "signoff", "aretank.limits.toml"), "rb") as fh:
        rows = {r["name"]: r for r in tomllib.load(fh).get("spec", [])}
    for name, key in (("s21", "min"), ("s11", "max"), ("nf", "max"), ("zesd", "min"), ("hbm", "max")):
        if name not in rows or key not in rows[name]:
            fail(f"the limits file has no {key} for row {name}")
    return rows


def corner_tables(folder, corners, name, columns, product):
    """Each corner's table NAME, of a run of PRODUCT's curves bench: the top
    cell of every corner's deck, and one centre in every deck and header."""
    out = {}
    for c in corners:
        head, cols = read_table(os.path.join(folder, c, name), columns)
        corner, netlist, date, code, f0 = run_label(head, os.path.join(folder, c, name))
        if corner != c:
            fail(f"{folder}/{c}/{name} is of corner {corner}")
        top, deck_f0 = run_product(folder, c)
        if top != product:
            fail(f"{folder}/{c} is a run of {top}, not {product}")
        if deck_f0 != f0:
            fail(f"{folder}/{c}: the deck's centre {deck_f0:g} GHz, the table's {f0:g} GHz")
        out[c] = dict(cols=cols, netlist=netlist, date=date, code=code, f0=f0)
    if len({t["f0"] for t in out.values()}) != 1:
        fail(f"{folder}: the corners' centres differ")
    return out


def provenance(tables, bench="curves"):
    nets = sorted({t["netlist"] for t in tables.values()})
    dates = sorted({t["date"] for t in tables.values()})
    return f"{bench} bench, {', '.join(nets)} netlist, run {', '.join(dates)}"


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    size = os.path.getsize(path)
    if size > MAX_BYTES:
        fail(f"{path} is {size} bytes, over {MAX_BYTES}")
    print(f"plots: wrote {path} ({size} bytes)")


def plot_sparams(folder, out, bars, product="aretank", suffix="", corners=CORNERS_3):
    """S21 and S11 at the trimmed code; a variant (a suffix) names its product
    and centre in the title."""
    t = corner_tables(folder, corners, "curves_sparams.txt", ["f_ghz", "s21_db", "s11_db"], product)
    f0 = t[corners[0]]["f0"]
    fig, (a21, a11) = plt.subplots(1, 2, figsize=FIGSIZE)
    for c in corners:
        f, s21, s11 = t[c]["cols"]
        lab = f"{c} (code {t[c]['code']})"
        a21.plot(f, s21, color=COLOURS[c], label=lab)
        a11.plot(f, s11, color=COLOURS[c], label=lab)
    # a variant's five corners: the bars' words on a light ground where the
    # curves cross them, and one legend, S21's, which names the same corners
    # and codes: S11's would cover its dip
    words = dict(fontsize=7, color="grey")
    if suffix:
        words["bbox"] = dict(boxstyle="square,pad=0.1", fc="white", ec="none", alpha=0.8)
    a21.axhline(bars["s21"]["min"], ls=":", color="grey")
    a21.text(f0 + 0.1, bars["s21"]["min"] - 1.2, f"row s21: >= {bars['s21']['min']} dB at {f0:g} GHz", **words)
    a11.axhline(bars["s11"]["max"], ls=":", color="grey")
    a11.text(3.1, bars["s11"]["max"] + 0.8, f"row s11: <= {bars['s11']['max']} dB at {f0:g} GHz", **words)
    for ax, name in ((a21, "S21 (dB)"), (a11, "S11 (dB)")):
        ax.axvline(f0, ls=":", color="lightgrey")
        ax.set_xlabel("frequency (GHz)")
        ax.set_ylabel(name)
        ax.grid(alpha=0.3)
        if not (suffix and ax is a11):
            ax.legend(fontsize=7)
    what = "S21 and S11 at the trimmed code"
    if suffix:
        what = f"{product} at {f0:g} GHz: {what}"
    fig.suptitle(f"{what}; {provenance(t)}", fontsize=8)
    save(fig, os.path.join(out, f"s_params{suffix}.png"))


def plot_nf(folder, out, bars):
    t = corner_tables(folder, CORNERS_3, "curves_nf.txt", ["f_ghz", "nf_db"], "aretank")
    fig, ax = plt.subplots(figsize=FIGSIZE)
    for c in CORNERS_3:
        f, nf = t[c]["cols"]
        ax.plot(f, nf, color=COLOURS[c], label=f"{c} (code {t[c]['code']})")
    ax.axhline(bars["nf"]["max"], ls=":", color="grey")
    ax.text(4.55, bars["nf"]["max"] - 0.15, f"row nf: <= {bars['nf']['max']} dB at 5.5 GHz", fontsize=7, color="grey")
    ax.axvline(5.5, ls=":", color="lightgrey")
    ax.set_ylim(0, bars["nf"]["max"] + 0.5)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("noise figure (dB)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    ax.set_title(f"NF at the trimmed code (.noise); {provenance(t)}", fontsize=8)
    save(fig, os.path.join(out, "nf.png"))


def plot_zesd(folder, out, bars, product="aretank", suffix=""):
    """|Z_ESD| at the centre against the code; a variant (a suffix) names its
    product and centre in the title."""
    t = corner_tables(folder, CORNERS_5, "curves_zesd.txt", ["code", "zesd_ohm", "s21_db"], product)
    f0 = t[CORNERS_5[0]]["f0"]
    fig, ax = plt.subplots(figsize=FIGSIZE)
    for c in CORNERS_5:
        code, z, _ = t[c]["cols"]
        if [int(k) for k in code] != list(range(8)):
            fail(f"{folder}/{c}/curves_zesd.txt does not hold the codes 0 to 7 in order")
        ax.plot(code, z, marker=".", color=COLOURS[c], label=c)
        k = t[c]["code"]
        ax.plot([k], [z[k]], marker="o", mfc="none", ms=9, color=COLOURS[c])
    ax.axhline(bars["zesd"]["min"], ls=":", color="grey")
    ax.text(0, bars["zesd"]["min"] + 8, f"row zesd: >= {bars['zesd']['min']} ohm at the pickable codes", fontsize=7, color="grey")
    ax.set_xlabel("trim code (4 TRIM2 + 2 TRIM1 + TRIM0)")
    ax.set_ylabel(f"|Z_ESD| at {f0:g} GHz (ohm)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, ncol=5)
    what = "|Z_ESD| against the code, circles: the exact pick"
    if suffix:
        what = f"{product} at {f0:g} GHz: {what}\n"
    else:
        what += "; "
    ax.set_title(f"{what}{provenance(t)}", fontsize=8)
    save(fig, os.path.join(out, f"zesd_codes{suffix}.png"))


def read_wave(wave, columns, what):
    """A waveform table written by ngspice's wrdata (wr_singlescale,
    wr_vecnames) into a bench's run folder: its header must be time and the
    named columns, every row numbers."""
    if not os.path.isfile(wave):
        fail(f"no {what} waveform {wave}")
    with open(wave) as fh:
        lines = [ln.split() for ln in fh if ln.strip()]
    if not lines or lines[0] != ["time"] + columns:
        fail(f"{wave}: the header is not time, {', '.join(columns)}: {lines[0] if lines else 'empty'}")
    try:
        rows = [[float(w) for w in ln] for ln in lines[1:]]
    except ValueError:
        fail(f"{wave}: a row holds no number")
    if len(rows) < 10 or any(len(r) != len(columns) + 1 for r in rows):
        fail(f"{wave}: too few rows, or a row that is not {len(columns) + 1} numbers")
    if any(v != v or v in (float("inf"), float("-inf")) for r in rows for v in r):
        fail(f"{wave}: nan or inf in a row")
    return list(zip(*rows))


def read_junctions(path):
    """The cdm bench's junction table (time, then each kit ESD junction's id,
    capcur and vd, as ngspice's wrdata wrote them) with the groups file beside
    it: each group's summed id against time."""
    gpath = path.replace(".txt", "_groups.txt")
    if not os.path.isfile(path) or not os.path.isfile(gpath):
        fail(f"no junction table {path} or its groups {gpath}")
    with open(gpath) as fh:
        names = [ln.split() for ln in fh if ln.strip()]
    if not names or any(len(n) != 2 for n in names):
        fail(f"{gpath}: a line is not a group and a vector")
    cols = []
    for g, v in names:
        cols += [f"@{v}[id]", f"@{v}[capcur]", f"@{v}[vd]"]
    data = read_wave(path, cols, "junction")
    t = data[0]
    groups = {}
    for k, (g, v) in enumerate(names):
        i = data[1 + 3 * k]
        groups[g] = [a + b for a, b in zip(groups[g], i)] if g in groups else list(i)
    return t, groups


def run_netlist(wave):
    """Whether the run beside a waveform was on the drawn cells' extracted
    netlists: the cells.spice that signoff writes into the run folder."""
    cells = os.path.join(os.path.dirname(wave), "cells.spice")
    if not os.path.isfile(cells):
        return "netlist unknown"
    with open(cells) as fh:
        text = fh.read()
    ok = all(re.search(rf"^\* {c}, extracted by ", text, re.M) for c in ("lna_core", "trim_bank", "esd_clamps", "power_clamp", "pad_diodes", "gate_clamp"))
    return "extracted netlist" if ok else "schematic (some cells)"


def run_level(wave, deck, pattern, what):
    """The level of a zap, from the title line of the deck that the bench
    wrote beside its waveform."""
    path = os.path.join(os.path.dirname(wave), deck)
    if not os.path.isfile(path):
        fail(f"no deck {path} beside the {what} waveform")
    with open(path) as fh:
        m = re.match(pattern, fh.readline())
    if not m:
        fail(f"{path}: its title names no {what} level")
    return float(m.group(1))


def own_rows():
    with open(os.path.join(ROOT, "signoff", "aretank_own.toml"), "rb") as fh:
        rows = {r["name"]: r for r in tomllib.load(fh).get("spec", [])}
    for name in ("hbm2k_oxide_ps", "cdm_oxide_m500", "cdm_mim_bank_m500"):
        if name not in rows or "max" not in rows[name]:
            fail(f"signoff/aretank_own.toml has no max for row {name}")
    return rows


def plot_hbm(wave, out, bars, name, row):
    """An HBM zap into RFIN, positive to VSS (PS), from the hbm bench's run
    folder: its level from the deck beside it; row is (row name, bar) of the
    bar drawn."""
    t, pad, x, gate = read_wave(wave, ["pad_rfin_to_vss", "tank_x_to_vss", "m1_gate_to_vss"], "HBM")
    volts = run_level(wave, "hbm.sp", r"^\* hbm: (\S+) V HBM zaps", "HBM")
    level = f"{volts / 1000:g} kV"
    netlist = run_netlist(wave)
    fig, ax = plt.subplots(figsize=FIGSIZE)
    ns = [v * 1e9 for v in t]
    ax.plot(ns, pad, label=f"pad RFIN (peak {max(pad):.2f} V)", color="tab:red")
    ax.plot(ns, x, label=f"X, tank node (peak {max(x):.2f} V)", color="tab:blue")
    ax.plot(ns, gate, label=f"M1 gate (peak {max(gate):.2f} V)", color="black")
    rname, bar, words = row
    ax.axhline(bar, ls=":", color="grey")
    # the bar's words above the line, or below it where the pad's curve runs above
    above = max(pad) < bar + 0.5
    ax.text(60 if above else 8, bar + 0.1 if above else bar - 0.3, f"row {rname}: {words} <= {bar} V", fontsize=7, color="grey")
    ax.set_xlim(0, min(ns[-1], 200))
    ax.set_ylim(top=max(bar + 1.0, 1.1 * max(pad)))
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("voltage to VSS (V)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, loc="center right")
    ax.set_title(f"{level} HBM into RFIN, positive to VSS (PS), tt, {netlist}\nfrom {os.path.relpath(wave, ROOT)}", fontsize=8)
    save(fig, os.path.join(out, name))


def plot_cdm(wave, out, own):
    """A CDM discharge into RFIN, from the cdm bench's run folder: the pad,
    VDD and M1's gate to VSS; its level from the deck beside it."""
    t, pad, vdd, gate = read_wave(wave, ["pad_to_vss", "vdd_to_vss", "m1_gate_to_vss"], "CDM")
    volts = run_level(wave, "cdm.sp", r"^\* cdm: a lumped field-induced CDM discharge at (\S+) V into RFIN", "CDM")
    netlist = run_netlist(wave)
    tag = f"{'p' if volts > 0 else 'm'}{abs(volts):g}"
    ox = own.get(f"cdm_oxide_{tag}", own["cdm_oxide_m500"])["max"]
    mim = own.get(f"cdm_mim_bank_{tag}", own["cdm_mim_bank_m500"])["max"]
    fig, ax = plt.subplots(figsize=FIGSIZE)
    ps = [v * 1e12 for v in t]
    def peak(w):
        return max(w, key=abs)
    ax.plot(ps, pad, label=f"pad RFIN (peak {peak(pad):.2f} V)", color="tab:red")
    ax.plot(ps, vdd, label=f"VDD (peak {peak(vdd):.2f} V)", color="tab:blue")
    ax.plot(ps, gate, label=f"M1 gate (peak {peak(gate):.2f} V)", color="black")
    ax.axhline(ox, ls=":", color="grey")
    ax.text(740, ox + 0.3, f"row cdm_oxide_{tag}: every thin oxide <= {ox} V", fontsize=7, color="grey")
    ax.axhline(mim, ls="--", color="lightgrey")
    ax.text(20, mim + 0.3, f"MIM breakdown, kit minimum: {mim} V", fontsize=7, color="grey")
    ax.set_xlim(0, min(ps[-1], 1500))
    ax.set_xlabel("time (ps)")
    ax.set_ylabel("voltage to VSS (V)")
    ax.grid(alpha=0.3)
    # the pad arm's currents: each half's diodes summed (their id, anode to
    # cathode: the up-diodes PAD to VSS, the down-diodes VSS to PAD)
    jt, groups = read_junctions(os.path.join(os.path.dirname(wave), "cdm_junctions.txt"))
    ax2 = ax.twinx()
    for g, label, colour in (("pad_diodes_up", "up-diodes DU, PAD to VSS", "tab:green"),
                             ("pad_diodes_down", "down-diodes DN, VSS to PAD", "tab:purple")):
        if g not in groups:
            fail(f"no junction of group {g} in the CDM run beside {wave}")
        i = groups[g]
        ax2.plot([v * 1e12 for v in jt], i, ls="--", color=colour, label=f"{label} (peak {peak(i):.2f} A)")
    ax2.set_ylabel("current (A)")
    # zero amperes level with zero volts; the largest current at 60 % of the height
    lo, hi = ax.get_ylim()
    top = max(abs(v) for g in groups.values() for v in g) / 0.6
    ax2.set_ylim(lo / hi * top, top)
    h1, l1 = ax.get_legend_handles_labels()
    h2, l2 = ax2.get_legend_handles_labels()
    ax.legend(h1 + h2, l1 + l2, fontsize=7, loc="upper right")
    ax.set_title(f"{volts:+g} V field-induced CDM into RFIN (lumped: 6.8 pF, 40 ohm, 5 nH), tt, {netlist}\nfrom {os.path.relpath(wave, ROOT)}", fontsize=8)
    save(fig, os.path.join(out, f"cdm_{tag}.png"))


def main():
    p = argparse.ArgumentParser(description="the datasheet's curves of aretank or of a variant")
    p.add_argument("--curves", required=True)
    p.add_argument("--product")
    p.add_argument("--hbm-wave")
    p.add_argument("--hbm2k-wave")
    p.add_argument("--cdm-wave")
    p.add_argument("--out", required=True)
    a = p.parse_args()
    waves = {"--hbm-wave": a.hbm_wave, "--hbm2k-wave": a.hbm2k_wave, "--cdm-wave": a.cdm_wave}
    if not os.path.isdir(a.out):
        fail(f"no folder {a.out} for the PNGs")
    if a.product is not None:
        m = re.fullmatch(r"aretank(\w+)", a.product)
        if not m:
            p.error(f"--product {a.product}: not a variant's top cell (aretank followed by its suffix)")
        given = [k for k, v in waves.items() if v is not None]
        if given:
            p.error(f"{', '.join(given)}: the waveform plots are aretank's; leave them out with --product")
        rows = product_rows(a.product)
        plot_sparams(a.curves, a.out, rows, a.product, m.group(1), CORNERS_5)
        plot_zesd(a.curves, a.out, rows, a.product, m.group(1))
        return
    missing = [k for k, v in waves.items() if v is None]
    if missing:
        p.error(f"the arguments {', '.join(missing)} are required (or --product for a variant's curves)")
    bars = limits()
    own = own_rows()
    plot_sparams(a.curves, a.out, bars)
    plot_nf(a.curves, a.out, bars)
    plot_zesd(a.curves, a.out, bars)
    plot_hbm(a.hbm_wave, a.out, bars, "hbm_ps.png", ("hbm", bars["hbm"]["max"], "gate"))
    plot_hbm(a.hbm2k_wave, a.out, bars, "hbm_ps_2k.png",
             ("hbm2k_oxide_ps", own["hbm2k_oxide_ps"]["max"], "every thin oxide"))
    plot_cdm(a.cdm_wave, a.out, own)


if __name__ == "__main__":
    main()
