import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from crivet import theory

SCRIPT = "doc/plots/theory_curves.py"
WIDTH, HEIGHT = 760, 420
LEFT, RIGHT, TOP, BOTTOM = 70, 240, 40, 55
POINTS = 701
TABLE_MARGINS = (2.5, 3.0, 4.4035)
# the DFLAT_1 line at S = 2.5, sized for equation 18 at the fast corner
SIZING_MARGIN = 2.5
SIZING_POINTS = (("slow corner", 0.6), ("optimum of equation 23", None), ("fast corner", 1.2))

CURVES = {
    "a1": ("A1 integrator", theory.a1, "#1f4e9c", ""),
    "a2": ("A2 RC filter", theory.a2, "#b03a2e", "6 4"),
    "a3": ("A3 RC filter with precharge", theory.a3, "#1e8449", "2 3"),
    "a4": ("A4 double integrator", theory.a4, "#7d3c98", "10 3 2 3"),
    "a5": ("A5 double switched-RC filter", theory.a5, "#b9770e", ""),
}

FIGURES = {
    "theory_fig9.svg": ("Fig. 9 recomputed", (2.0, 5.5, 0.5), (0.0, 0.8, 0.1), ("a1", "a2", "a3")),
    "theory_fig13.svg": ("Fig. 13 recomputed", (2.0, 6.0, 0.5), (0.0, 1.8, 0.2), ("a1", "a2", "a3", "a4", "a5")),
}


def ticks(low, high, step):
    return np.round(np.arange(low, high + step / 2, step), 6)


def runs(points, low, high):
    """Pieces of a polyline that stay inside [low, high] in y."""
    pieces, piece = [], []
    for x, y in points:
        if low <= y <= high:
            piece.append((x, y))
        elif piece:
            pieces.append(piece)
            piece = []
    if piece:
        pieces.append(piece)
    return pieces


def figure(title, span, scale, names):
    s_low, s_high, s_step = span
    y_low, y_high, y_step = scale
    plot_width, plot_height = WIDTH - LEFT - RIGHT, HEIGHT - TOP - BOTTOM

    def x_of(S):
        return LEFT + (S - s_low) / (s_high - s_low) * plot_width

    def y_of(value):
        return TOP + (y_high - value) / (y_high - y_low) * plot_height

    lines = [f"<!-- drawn by {SCRIPT} from crivet.theory; regenerate it rather than edit it -->",
             f'<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{HEIGHT}" '
             f'viewBox="0 0 {WIDTH} {HEIGHT}" font-family="sans-serif" font-size="12">',
             f'<rect width="{WIDTH}" height="{HEIGHT}" fill="white"/>',
             f'<text x="{LEFT + plot_width / 2:.1f}" y="22" text-anchor="middle" font-size="14">{title}</text>']

    # grid and ticks
    for S in ticks(s_low, s_high, s_step):
        x = x_of(S)
        lines.append(f'<line x1="{x:.1f}" y1="{TOP}" x2="{x:.1f}" y2="{TOP + plot_height}" stroke="#dddddd"/>')
        lines.append(f'<text x="{x:.1f}" y="{TOP + plot_height + 18}" text-anchor="middle">{S:.1f}</text>')
    for value in ticks(y_low, y_high, y_step):
        y = y_of(value)
        lines.append(f'<line x1="{LEFT}" y1="{y:.1f}" x2="{LEFT + plot_width}" y2="{y:.1f}" stroke="#dddddd"/>')
        lines.append(f'<text x="{LEFT - 8}" y="{y + 4:.1f}" text-anchor="end">{value:.1f}</text>')
    lines.append(f'<rect x="{LEFT}" y="{TOP}" width="{plot_width}" height="{plot_height}" fill="none" stroke="black"/>')
    lines.append(f'<text x="{LEFT + plot_width / 2:.1f}" y="{HEIGHT - 14}" text-anchor="middle">'
                 f'security margin S</text>')
    lines.append(f'<text transform="translate(22 {TOP + plot_height / 2:.1f}) rotate(-90)" text-anchor="middle">'
                 f'maximum discrimination</text>')

    # curves, each from just above the bound S = 2
    margins = np.linspace(s_low, s_high, POINTS)
    margins[0] = theory.LEAST_S + 1e-9
    for row, name in enumerate(names):
        label, function, colour, dash = CURVES[name]
        values = function(margins)
        points = list(zip(margins, values))
        if name == "a2":
            bound, _ = theory.rc_bound()
            points = [(bound, 0.0)] + [(S, value) for S, value in points if S > bound]
        style = f' stroke-dasharray="{dash}"' if dash else ""
        for piece in runs(points, y_low, y_high):
            path = " ".join(f"{x_of(S):.2f},{y_of(value):.2f}" for S, value in piece)
            lines.append(f'<polyline points="{path}" fill="none" stroke="{colour}" stroke-width="2"{style}/>')
        legend_y = TOP + 14 + 22 * row
        legend_x = LEFT + plot_width + 14
        lines.append(f'<line x1="{legend_x}" y1="{legend_y}" x2="{legend_x + 28}" y2="{legend_y}" '
                     f'stroke="{colour}" stroke-width="2"{style}/>')
        lines.append(f'<text x="{legend_x + 34}" y="{legend_y + 4}">{label}</text>')

    if "a2" in names:
        bound, _ = theory.rc_bound()
        x, y = x_of(bound), y_of(0.0)
        lines.append(f'<circle cx="{x:.2f}" cy="{y:.2f}" r="3.5" fill="{CURVES["a2"][2]}"/>')
        lines.append(f'<text x="{x:.1f}" y="{y - 10:.1f}" text-anchor="middle">S = {bound:.4f}</text>')

    lines.append("</svg>")
    return "\n".join(lines) + "\n"


def tables():
    width = 9
    rule = " ".join(["=" * width] * 6)
    rows = [rule, " ".join(f"{word:<{width}}" for word in ("S", "A1", "A2", "A3", "A4", "A5")).rstrip(), rule]
    for S in TABLE_MARGINS:
        values = [f"{CURVES[name][1](S):.4f}" for name in CURVES]
        rows.append(" ".join(f"{word:<{width}}" for word in [f"{S:g}"] + values).rstrip())
    rows.append(rule)

    width = 13
    rule = " ".join(["=" * width] * 4)
    rows += ["", rule, " ".join(f"{word:<{width}}" for word in ("S", "Equation 10", "Equation 13",
                                                               "Equation 23")).rstrip(), rule]
    for S in TABLE_MARGINS:
        values = (theory.rc_optimum_u(S), theory.precharge_optimum_u(S), theory.optimum_u(S))
        rows.append(" ".join(f"{word:<{width}}" for word in [f"{S:g}"] + [f"{value:.4f}" for value in values]).rstrip())
    rows.append(rule)

    widths = (31, 7, 14, 11)
    rule = " ".join("=" * width for width in widths)
    rows += ["", rule, " ".join(f"{word:<{width}}" for word, width in
                               zip(("Point", "u", "2·(V2 - V1)", "Part of A5"), widths)).rstrip(), rule]
    best = theory.a5(SIZING_MARGIN)
    for point, u in SIZING_POINTS:
        if u is None:
            u = theory.optimum_u(SIZING_MARGIN)
            shown = f"{u:.4f}"
        else:
            shown = f"{u:g}"
        value = theory.switched_rc_discrimination(SIZING_MARGIN, u)
        words = (point, shown, f"{value:.4f}", f"{value / best:.2f}")
        rows.append(" ".join(f"{word:<{width}}" for word, width in zip(words, widths)).rstrip())
    rows.append(rule)
    return "\n".join(rows)


def main():
    for name, (title, span, scale, names) in FIGURES.items():
        path = ROOT / "doc" / name
        path.write_text(figure(title, span, scale, names))
        print(f"wrote {path.relative_to(ROOT)}")
    print(tables())


if __name__ == "__main__":
    main()
