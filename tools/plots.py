#------------------------------------------------------------------------------
# plots.py: generates the datasheet's plots from the benches' run folders
#------------------------------------------------------------------------------
# python tools/plots.py transistor --runs build/datasheet --img doc/img
#     Zt, input noise density, the eye with CK2 and the front end's current, the trim
#     transfer, from the run folders that make datasheet_data leaves (BENCH_CORNER).
# python tools/plots.py ber --img DIR [--name NAME] [--caption TEXT] CORNER=FILE ...
#     the model's error ratio against Ipp, one curve a corner, from its ber_curve.txt files.
# Each PNG is 32-colour PNG8 and says in its caption which run and which view made it.
# Any missing or garbled input stops the script with exit 1 and writes no plot.
import argparse
import datetime
import io
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "#1f4e9c", "ss_cold": "#2a9d8f", "ff_hot": "#c0392b"}
T_BIT = 4e-9          # bit period at 250 Mb/s
COUNTED = 127         # rx_prbs's counted bits, the last of its record, with 3 bits after them
TRIM_STEP_A = 0.5e-6  # rx_trim's photocurrent ruler (benches/rx_trim.sp)
VIEW_RX = "cells on their schematics, decision_ff extracted"


class InputError(Exception):
    """A missing or garbled input: no plot is written."""


# ---- readers ------------------------------------------------------------------------------

def _number(word, where):
    try:
        x = float(word)
    except ValueError:
        raise InputError(f"{where}: '{word}' is not a number") from None
    if not math.isfinite(x):
        raise InputError(f"{where}: '{word}' is not finite")
    return x


def _read(path):
    if not os.path.isfile(path):
        raise InputError(f"no file {path}")
    with open(path) as f:
        return f.read()


def read_wrdata(path, nvec):
    """ngspice wrdata of nvec vectors: 2*nvec columns x1 y1 x2 y2 ...; returns x, [y1..yk]."""
    x, ys = [], [[] for _ in range(nvec)]
    for n, line in enumerate(_read(path).splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * nvec:
            raise InputError(f"{path} line {n}: {len(words)} columns, not {2 * nvec}")
        x.append(_number(words[0], f"{path} line {n}"))
        for k in range(nvec):
            ys[k].append(_number(words[2 * k + 1], f"{path} line {n}"))
    if len(x) < 2:
        raise InputError(f"{path}: {len(x)} rows")
    return x, ys


def read_values(run):
    """signoff's spec/values.csv of a run folder: {row: value} (the first value of each row)."""
    path = os.path.join(run, "spec", "values.csv")
    lines = _read(path).splitlines()
    if not lines or not lines[0].startswith("row,where,value"):
        raise InputError(f"{path}: not a values table")
    out = {}
    for line in lines[1:]:
        parts = line.split(",")
        if len(parts) < 3:
            raise InputError(f"{path}: garbled line '{line}'")
        out.setdefault(parts[0], _number(parts[2], path))
    return out


def run_date(path):
    """UTC date of the run that wrote path."""
    if not os.path.exists(path):
        raise InputError(f"no file {path}")
    return datetime.datetime.fromtimestamp(os.path.getmtime(path), datetime.timezone.utc).strftime("%Y-%m-%d")


def read_trim_rows(path):
    """rx_trim's printed rows 'trim CODE K VP VT' from a run.log: {(code, k): (vp, vt)}."""
    rows = {}
    for line in _read(path).splitlines():
        w = line.split()
        if len(w) == 5 and w[0] == "trim":
            try:
                c, k = int(w[1]), int(w[2])
            except ValueError:
                raise InputError(f"{path}: garbled row '{line}'") from None
            if not (0 <= c <= 31 and k in (0, 1)):
                raise InputError(f"{path}: bad row '{line}'")
            rows[(c, k)] = (_number(w[3], path), _number(w[4], path))
    for c in range(32):
        for k in (0, 1):
            if (c, k) not in rows:
                raise InputError(f"{path}: no row for code {c}, step {k}")
    return rows


def trim_offsets(rows, delta=TRIM_STEP_A):
    """Input offset left at each code, in A, as meas::trim_figures reads the same rows: the
    TIAs' difference (vt) rises by st per ampere of photocurrent; code c's DAC current is
    (vt(c) - mid) / st; the offset is where the post-amplifier's output (vp) crosses zero.
    Returns (offsets[32], best code)."""
    st = sum((rows[(c, 1)][1] - rows[(c, 0)][1]) / delta for c in range(32)) / 32
    if st <= 0:
        raise InputError("trim: the TIAs' output does not rise with photocurrent")
    if rows[(0, 0)][0] <= rows[(31, 0)][0]:
        raise InputError("trim: the output does not fall from code 0 to code 31")
    mid = (rows[(15, 0)][1] + rows[(16, 0)][1]) / 2
    idac = [(rows[(c, 0)][1] - mid) / st for c in range(32)]
    null = None
    for c in range(31):
        a, b = rows[(c, 0)][0], rows[(c + 1, 0)][0]
        if a >= 0 > b:
            null = idac[c] + (idac[c + 1] - idac[c]) * a / (a - b)
            break
    if null is None:
        c = 31 if rows[(31, 0)][0] >= 0 else 0
        s = (rows[(c, 1)][0] - rows[(c, 0)][0]) / delta
        if s <= 0:
            raise InputError(f"trim: no slope at code {c}")
        null = idac[c] - rows[(c, 0)][0] / s
    left = [i - null for i in idac]
    best = min(range(32), key=lambda c: abs(left[c]))
    return left, best


def read_ber_curve(path):
    """The model's ber_curve.txt: '#' lines (a header naming ipp_ua q ber), then rows of three
    numbers. Returns (ipp_ua, q, ber), Ipp rising, BER within [0, 1]."""
    ipp, q, ber = [], [], []
    for n, line in enumerate(_read(path).splitlines(), 1):
        s = line.strip()
        if not s:
            continue
        if s.startswith("#"):
            # the column names may end the header's first words ("# ipp_ua q ber: ...")
            names = [w.rstrip(":") for w in s.lstrip("#").split()]
            if "ipp_ua" in names and names[:3] != ["ipp_ua", "q", "ber"]:
                raise InputError(f"{path} line {n}: columns {names}, not ipp_ua q ber")
            continue
        w = s.split()
        if len(w) != 3:
            raise InputError(f"{path} line {n}: {len(w)} columns, not 3 (ipp_ua q ber)")
        a, b, c = (_number(v, f"{path} line {n}") for v in w)
        if not 0 <= c <= 1:
            raise InputError(f"{path} line {n}: error ratio {c} outside 0..1")
        if ipp and a <= ipp[-1]:
            raise InputError(f"{path} line {n}: Ipp {a} does not rise")
        ipp.append(a)
        q.append(b)
        ber.append(c)
    if len(ipp) < 2:
        raise InputError(f"{path}: {len(ipp)} rows")
    return ipp, q, ber


def edges(t, v, level, rising):
    """Times at which v crosses level (linear interpolation), rising or falling."""
    out = []
    for i in range(1, len(t)):
        a, b = v[i - 1] - level, v[i] - level
        if (rising and a < 0 <= b) or (not rising and a >= 0 > b):
            out.append(t[i - 1] + (t[i] - t[i - 1]) * a / (a - b))
    return out


def frame_zero(t, ck, ck2, vdd, after):
    """rx_prbs's frame: t = 0 is the centre of CK2's low phase that holds the instant 0.5 ns
    after the first rising CK edge after 'after' (benches/rx_prbs.tcl, frame_zero)."""
    r = [x for x in edges(t, ck, vdd / 2, True) if x > after]
    if not r:
        raise InputError(f"no rising CK edge after {after}")
    target = r[0] + 0.5e-9
    falls = [x for x in edges(t, ck2, vdd / 2, False) if x < target]
    if not falls:
        raise InputError("no falling CK2 edge before the frame")
    rises = [x for x in edges(t, ck2, vdd / 2, True) if x > falls[-1]]
    if not rises or rises[0] < target:
        raise InputError("clock phasing: CK2 is not low 0.5 ns after CK rises")
    return (falls[-1] + rises[0]) / 2


def fold(t, y, t0, t_from, t_to, lo=-1e-9, hi=5e-9, period=T_BIT):
    """Segments of y over [t0 + k T + lo, t0 + k T + hi] for every bit k whose segment lies in
    [t_from, t_to], each against its own frame time."""
    segs = []
    k = math.ceil((t_from - t0 - lo) / period)
    j = 0
    while t0 + k * period + hi <= t_to:
        a, b = t0 + k * period + lo, t0 + k * period + hi
        while j < len(t) and t[j] < a:
            j += 1
        i = j
        xs, ys = [], []
        while i < len(t) and t[i] <= b:
            xs.append(t[i] - t0 - k * period)
            ys.append(y[i])
            i += 1
        if len(xs) > 1:
            segs.append((xs, ys))
        k += 1
    if not segs:
        raise InputError("fold: no whole bit in the window")
    return segs


# ---- output -------------------------------------------------------------------------------

def save_png8(fig, path):
    buf = io.BytesIO()
    fig.savefig(buf, format="png", dpi=100)
    plt.close(fig)
    buf.seek(0)
    img = Image.open(buf).convert("RGB").quantize(colors=32, method=Image.Quantize.FASTOCTREE,
                                               dither=Image.Dither.NONE)
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    img.save(path, optimize=True)
    print(f"plots: {path} ({os.path.getsize(path) // 1024} kB)")


def caption(fig, text):
    fig.text(0.01, 0.01, text, fontsize=7, color="#444444", ha="left", va="bottom", wrap=True)


def run_dir(runs, bench, corner):
    return os.path.join(runs, f"{bench}_{corner}")


# ---- the transistor plots -----------------------------------------------------------------

def plot_zt(runs, img):
    fig, ax = plt.subplots(figsize=(6.4, 3.9))
    dates = set()
    for c in CORNERS:
        path = os.path.join(run_dir(runs, "tia_ac", c), "spec", "tia_ac", c, "tia_ac.txt")
        f, (zt,) = read_wrdata(path, 1)
        v = read_values(run_dir(runs, "tia_ac", c))
        dates.add(run_date(path))
        ax.semilogx(f, zt, color=COLOURS[c], lw=1.6,
                    label=f"{c}: {v['tia_transimpedance']:.1f} dBOhm, -3 dB at {v['tia_bandwidth']:.0f} MHz")
    ax.axvline(170e6, color="#888888", ls="--", lw=0.8)
    ax.text(170e6, ax.get_ylim()[0] + 1, " 170 MHz limit", fontsize=7, color="#555555")
    ax.axhline(66, color="#888888", ls=":", lw=0.8)
    ax.set_xlim(1e3, 1e10)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("Zt = |v(OUTM) / i(IN)| (dBOhm)")
    ax.set_title("Main TIA transimpedance, 0.5 pF photodiode, loaded by postamp1", fontsize=10)
    ax.grid(True, which="both", lw=0.3, color="#cccccc")
    ax.legend(fontsize=8, loc="lower left")
    caption(fig, f"signoff sim signoff/wigdec.toml tia_ac --corner tt|ss_cold|ff_hot, {', '.join(sorted(dates))}; "
                 f"{VIEW_RX}.")
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    save_png8(fig, os.path.join(img, "ds_zt.png"))


def plot_noise(runs, img):
    fig, ax = plt.subplots(figsize=(6.4, 3.9))
    dates = set()
    for c in CORNERS:
        path = os.path.join(run_dir(runs, "rx_noise", c), "spec", "rx_noise", c, "rx_noise_spectrum.txt")
        f, (s2,) = read_wrdata(path, 1)
        if min(s2) < 0:
            raise InputError(f"{path}: negative noise power density")
        v = read_values(run_dir(runs, "rx_noise", c))
        dates.add(run_date(path))
        ax.loglog(f, [math.sqrt(x) * 1e12 for x in s2], color=COLOURS[c], lw=1.6,
                  label=f"{c}: {v['input_noise']:.3f} uA rms, 1 kHz to 200 MHz")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("input noise density (pA/sqrt(Hz))")
    ax.set_title("Input-referred noise density at IN (to postamp2's output)", fontsize=10)
    ax.grid(True, which="both", lw=0.3, color="#cccccc")
    ax.legend(fontsize=8, loc="upper right")
    caption(fig, f"signoff sim signoff/wigdec.toml rx_noise --corner tt|ss_cold|ff_hot, {', '.join(sorted(dates))}; "
                 f".noise of one static state (an estimate); {VIEW_RX}.")
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    save_png8(fig, os.path.join(img, "ds_noise.png"))


def plot_trim(runs, img):
    fig, ax = plt.subplots(figsize=(6.4, 3.9))
    dates = set()
    nsamp = {}
    for c in CORNERS:
        base = os.path.join(run_dir(runs, "rx_trim", c), "spec", "rx_trim")
        nominal = os.path.join(base, c, "run.log")
        left, best = trim_offsets(read_trim_rows(nominal))
        dates.add(run_date(nominal))
        samples = sorted(d for d in os.listdir(base) if d.startswith(f"{c}_sample_")) if os.path.isdir(base) else []
        nsamp[c] = len(samples)
        for s in samples:
            sl, _ = trim_offsets(read_trim_rows(os.path.join(base, s, "run.log")))
            ax.plot(range(32), [x * 1e6 for x in sl], color=COLOURS[c], lw=0.4, alpha=0.35)
        ax.plot(range(32), [x * 1e6 for x in left], color=COLOURS[c], lw=1.8, marker="o", ms=2.5,
                label=f"{c}: nominal, best code {best} leaves {abs(left[best]) * 1e6:.2f} uA")
    ax.axhspan(-1.5, 1.5, color="#dddddd", zorder=0)
    ax.axhline(0, color="#555555", lw=0.6)
    ax.set_xlim(0, 31)
    ax.set_xlabel("trim code T4..T0 (offset binary)")
    ax.set_ylabel("input offset left (uA)")
    ax.set_title("Trim transfer: offset left at IN against the code (grey band: +-1.5 uA)", fontsize=10)
    ax.grid(True, lw=0.3, color="#cccccc")
    ax.legend(fontsize=8, loc="upper right")
    ns = ", ".join(f"{nsamp[c]}" for c in CORNERS)
    caption(fig, f"signoff sim signoff/wigdec.toml rx_trim --corner tt|ss_cold|ff_hot, {', '.join(sorted(dates))}; "
                 f"thin lines: fixed-seed mismatch samples ({ns}); {VIEW_RX}.")
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    save_png8(fig, os.path.join(img, "ds_trim.png"))


def plot_eye(runs, img, corner="tt"):
    run = run_dir(runs, "rx_prbs", corner)
    path = os.path.join(run, "spec", "rx_prbs", corner, "prbs.txt")
    # benches/rx_prbs.tcl: wrdata prbs.txt v(doutl) vd v(ck) v(ck2) i(vdda) i(vddf) i(vddd) i(vddl)
    t, (doutl, vd, ck, ck2, _ia, iff, _id, _il) = read_wrdata(path, 8)
    vdd = max(ck2)
    if vdd < 1.0:
        raise InputError(f"{path}: CK2 never rises above 1 V")
    t_from = t[-1] - (COUNTED + 3) * T_BIT   # the counted bits, whatever the preamble
    t0 = frame_zero(t, ck, ck2, vdd, t_from)
    t_to = t[-1]
    fig, axs = plt.subplots(3, 1, figsize=(6.4, 6.2), sharex=True, gridspec_kw={"height_ratios": [3, 1.2, 2]})
    for xs, ys in fold(t, vd, t0, t_from, t_to):
        axs[0].plot([x * 1e9 for x in xs], [y * 1e3 for y in ys], color=COLOURS[corner], lw=0.5, alpha=0.6)
    for xs, ys in fold(t, ck2, t0, t_from, t_to)[:4]:
        axs[1].plot([x * 1e9 for x in xs], ys, color="#333333", lw=0.9)
    for xs, ys in fold(t, ck, t0, t_from, t_to)[:4]:
        axs[1].plot([x * 1e9 for x in xs], ys, color="#999999", lw=0.9, ls="--")
    for xs, ys in fold(t, iff, t0, t_from, t_to):
        axs[2].plot([x * 1e9 for x in xs], [-y * 1e6 for y in ys], color="#7b3f98", lw=0.5, alpha=0.6)
    for ax in axs:
        for x in (0, 4):
            ax.axvspan(x - 0.25, x + 0.25, color="#f3c6c6", zorder=0)
        for a in (0.5, 2.5, 4.5):
            ax.axvspan(a, min(a + 1, 5), color="#d6e6f5", zorder=0)
        ax.grid(True, lw=0.3, color="#cccccc")
    axs[0].set_ylabel("v(P2P) - v(P2N) (mV)")
    axs[0].set_title(f"Eye at the flip-flop input, CK2 and the front end's current, {corner}", fontsize=10)
    axs[1].set_ylabel("CK2, CK (V)")
    axs[1].text(-0.95, vdd * 0.55, "CK2 solid, CK dashed", fontsize=7, color="#444444")
    axs[2].set_ylabel("i(VDDF) (uA)")
    axs[2].set_xlabel("time in the bit frame (ns)")
    axs[2].set_xlim(-1, 5)
    v = read_values(run)
    caption(fig, f"signoff sim signoff/wigdec.toml rx_prbs --corner {corner}, {run_date(path)}: 127 PRBS7 bits from "
                 f"the test leg, {v['prbs_every_corner']:.0f} errors, clock_current_control "
                 f"{v['clock_current_control']:.2f} %; {VIEW_RX}. Red bands: +-0.25 ns around the data "
                 f"crossings; blue: the front end's evaluation windows.")
    fig.tight_layout(rect=(0, 0.06, 1, 1))
    save_png8(fig, os.path.join(img, f"ds_eye_{corner}.png"))


def plot_ber(files, img, name="ds_ber.png", note="the model bench's ber_curve.txt"):
    curves = [(c, p, read_ber_curve(p)) for c, p in files]
    fig, ax = plt.subplots(figsize=(6.4, 3.9))
    dates = set()
    for c, p, (ipp, _q, ber) in curves:
        dates.add(run_date(p))
        pts = [(a, b) for a, b in zip(ipp, ber) if b > 0]
        if not pts:
            raise InputError(f"{p}: no error ratio above 0 to plot")
        ax.semilogy([a for a, _ in pts], [b for _, b in pts], color=COLOURS.get(c, "#333333"), lw=1.6,
                    marker="o", ms=2.5, label=c)
    ax.axhline(1e-9, color="#555555", ls="--", lw=0.8)
    ax.axvline(12, color="#c0392b", ls=":", lw=0.9)
    ax.axvline(8, color="#888888", ls=":", lw=0.9)
    ax.text(12, 1e-2, " 12 uA limit", fontsize=7, color="#c0392b")
    ax.text(8, 1e-2, " 8 uA stretch", fontsize=7, color="#555555")
    ax.set_ylim(1e-15, 1)
    ax.set_xlabel("photocurrent Ipp, 0 to Ipp (uA)")
    ax.set_ylabel("bit error ratio")
    ax.set_title("Error ratio against Ipp (model, Q extrapolation)", fontsize=10)
    ax.grid(True, which="both", lw=0.3, color="#cccccc")
    ax.legend(fontsize=8, loc="upper right")
    caption(fig, f"{note}, {', '.join(sorted(dates))}; view: model.")
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    save_png8(fig, os.path.join(img, name))


def main(argv):
    ap = argparse.ArgumentParser(description="the datasheet's plots")
    sub = ap.add_subparsers(dest="what", required=True)
    a = sub.add_parser("transistor")
    a.add_argument("--runs", required=True)
    a.add_argument("--img", required=True)
    b = sub.add_parser("ber")
    b.add_argument("--img", required=True)
    b.add_argument("--name", default="ds_ber.png")
    b.add_argument("--caption", default="signoff sim signoff/wigdec.toml model --corner tt|ss_cold|ff_hot, "
                                         "ber_curve.txt")
    b.add_argument("files", nargs="+", help="CORNER=PATH")
    args = ap.parse_args(argv)
    try:
        if args.what == "transistor":
            plot_zt(args.runs, args.img)
            plot_noise(args.runs, args.img)
            plot_trim(args.runs, args.img)
            plot_eye(args.runs, args.img, "tt")
        else:
            files = []
            for item in args.files:
                c, sep, p = item.partition("=")
                if not sep or not c or not p:
                    raise InputError(f"'{item}' is not CORNER=PATH")
                files.append((c, p))
            plot_ber(files, args.img, args.name, args.caption)
    except InputError as e:
        print(f"plots: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
