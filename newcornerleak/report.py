# ======================================================================
# report.py  Markdown reports and error histograms
# ======================================================================

import shlex
import sys
import textwrap
from pathlib import Path

from . import kit, model, provenance, split


# ---- provenance ------------------------------------------------------

def preamble(title, the_kit):
    command = "newcornerleak " + " ".join(shlex.quote(a) for a in sys.argv[1:])
    made = provenance.lines(the_kit)
    return [f"# {title}", "",
            f"Made by `{command}` at {made[0]}, from {made[1]} with {made[2]}.", ""]


def _write(path, lines):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def histogram_figure(values, xlabel, title, bound=None):
    """Counts on whole-number ticks, the title wrapped to fit the figure."""
    # matplotlib is imported here, on first use, because it takes a second to load.
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.ticker import MaxNLocator

    figure, axes = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    axes.hist(values, bins=40, color="#4a6fa5", edgecolor="#1f3550")
    if bound is not None:
        title += f" (bound {bound:g} %)"
    axes.set_xlabel(xlabel)
    axes.set_ylabel("count")
    axes.yaxis.set_major_locator(MaxNLocator(integer=True))
    axes.set_title("\n".join(textwrap.wrap(title, 60)), fontsize=10)
    figure.tight_layout()
    return figure


def histogram(path, values, xlabel, title, bound=None):
    import matplotlib.pyplot as plt

    figure = histogram_figure(values, xlabel, title, bound)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)
    return path


def pw(watts):
    return f"{watts * 1e12:.4g}"


# ---- kit comparison --------------------------------------------------

def kit_report(build, the_kit, corner, errors, median, passed):
    folder = Path(build) / "reports"
    png = histogram(folder / f"kit_{corner.name}.png", [100 * e.error for e in errors],
                    "error against the kit (%)",
                    f"{corner.name}: written leakage against {corner.shipped}")
    verdict = "passes" if passed else "fails"
    lines = preamble(f"Kit comparison at {corner.name}", the_kit)
    lines += [f"The written leakage of every state is compared with the leakage_power value "
              f"of the same input state in {corner.shipped}. The median of the absolute "
              f"errors is {100 * median:.2f} % over {len(errors)} states, which {verdict} "
              f"the bound of {100 * kit.MEDIAN_BOUND:.0f} %.", "",
              f"![histogram]({png.name})", "",
              "The states are listed in the following table.", "",
              "| cell | state | written (pW) | kit (pW) | error (%) |",
              "|---|---|---|---|---|"]
    lines += [f"| {e.cell} | {e.state} | {pw(e.written)} | {pw(e.kit)} | {100 * e.error:+.2f} |"
              for e in errors]
    return _write(folder / f"kit_{corner.name}.md", lines)


# ---- fitted model ----------------------------------------------------

def model_report(build, the_kit, section, unseen, against, worst_unseen, worst_corner):
    folder = Path(build) / "reports"
    png = histogram(folder / f"model_{section}.png", [100 * e.relative for e in unseen],
                    "model against batch run (%)",
                    f"{section}: fitted model at unseen points", bound=100 * model.REL_BOUND)
    lines = preamble(f"Fitted model of {section} at unseen points", the_kit)
    lines += [f"The spline of ln(I) over 1/T and VDD is compared with separate ngspice -b runs "
              f"at {len({(e.temp, e.vdd) for e in unseen})} points that are not grid knots, "
              f"{len(unseen)} states in all. The bound is 5 % or 1 pA, whichever is larger.", "",
              f"![histogram]({png.name})", "",
              "The worst cases are listed in the following table.", "",
              "| check | cell | state | T (C) | VDD (V) | point | model (pA) | reference (pA) "
              "| error (%) | share of bound |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    rows = [("unseen points", worst_unseen)]
    if worst_corner is not None:
        rows.append(("corner records", worst_corner))
    for name, e in rows:
        lines.append(f"| {name} | {e.cell} | {e.state} | {e.temp:g} | {e.vdd:g} | {e.label} "
                     f"| {e.model * 1e12:.5g} | {e.reference * 1e12:.5g} | "
                     f"{100 * e.relative:+.3f} | {e.margin:.3f} |")
    lines += ["", "The standby corners and the corner records are listed in the following "
              "table.", "",
              "| cell | state | T (C) | VDD (V) | point | model (pA) | reference (pA) | "
              "error (%) |", "|---|---|---|---|---|---|---|---|"]
    for e in [e for e in unseen if e.label != "centre"] + list(against):
        lines.append(f"| {e.cell} | {e.state} | {e.temp:g} | {e.vdd:g} | {e.label} | "
                     f"{e.model * 1e12:.5g} | {e.reference * 1e12:.5g} | "
                     f"{100 * e.relative:+.3f} |")
    return _write(folder / f"model_{section}.md", lines)


# ---- corner tables ---------------------------------------------------

def corner_report(build, the_kit, corner, cells):
    folder = Path(build) / "reports"
    lines = preamble(f"State leakage at {corner.name}", the_kit)
    lines += [f"Every input state of each cell was solved with libngspice at {corner.vdd:g} V "
              f"and {corner.temp:g} C ({corner.models}). Each power is the sum of V times I "
              "delivered by every source, inputs included.", ""]
    for cell, records in cells:
        lines += [f"## {cell.name}", "",
                  f"The states of {cell.name} are listed in the following table.", "",
                  "| state | outputs | total (pW) | from VDD (pW) | from inputs (pW) | "
                  "converged | start | solver |",
                  "|---|---|---|---|---|---|---|---|"]
        for state in cell.states():
            r = records[state]
            supply, inputs = split.source_powers(cell, r)
            outputs = " ".join(f"{k}={v}" for k, v in r["outputs"].items())
            lines.append(f"| {state} | {outputs} | {pw(r['power'])} | {pw(supply)} | "
                         f"{pw(inputs)} | {r['converged']} | {r['start']} | {r['solver']} |")
        lines.append("")
    return _write(folder / f"{corner.name}.md", lines)


# ---- written libraries -----------------------------------------------

def written_report(path, the_kit, corner, rows, agreement):
    lines = preamble(f"Written libraries at {corner.name}", the_kit)
    lines += [f"Every leakage_power value and the cell_leakage_power of each written library "
              f"were read back and compared with the records they were written from, within "
              f"{agreement:g} relative. The files are listed in the following table.", "",
              "| cell | library | states | result |", "|---|---|---|---|"]
    lines += [f"| {cell} | {library} | {states} | {result} |"
              for cell, library, states, result in rows]
    return _write(path, lines)
