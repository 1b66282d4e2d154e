"""HD3 at every corner and crossing beside each node's window"""


def window_distance(vcm, window):
    """Distance from vcm to the nearer edge of a window of (lowest, highest), negative outside it"""
    low, high = window
    return min(vcm - low, high - vcm)


def describe(tone, peak, predicted, node_windows, vcm, limit, margin, tone_hz, peak_hz, command):
    """The output's HD3 at the tone and node 1's own at its peak, against the limit less the margin

    tone and peak map each corner to the post step's figures; predicted is the sizing stage's
    prediction; node_windows holds each node's window with its peak swing; vcm is the block's
    own, from the supply bench.
    """
    aim = limit - margin
    nodes = len(next(iter(node_windows.values())))
    lines = ["HD3 at every corner and crossing",
             f"benches/hd3.sp at {tone_hz / 1e3:g} kHz and a copy of it at node 1's peak, {peak_hz / 1e6:.3f} MHz, on the "
             f"schematic, written by '{command}'.",
             f"The output's HD3 is judged at {tone_hz / 1e3:g} kHz and node 1's own at its peak, each against "
             f"{aim:g} dBc (the row's {limit:g} dBc less {margin:g} dB).",
             "Predicted is the sizing stage's figure. Window is the distance from the block's vcm to the nearer edge "
             "of each node's",
             "window with its peak swing, negative outside it.",
             "",
             f"{'corner':10} {'code':>4} {'vcm':>6} {'output':>7} {'node 1':>7} {'node 1':>7} {'output':>7} "
             f"{'node 1':>7} " + " ".join(f"{'window':>6}" for _ in range(nodes)),
             f"{'':10} {'':>4} {'V':>6} {'dBc':>7} {'dBc':>7} {'at peak':>7} {'pred.':>7} {'pred.':>7} "
             + " ".join(f"{'n' + str(k + 1) + ' mV':>6}" for k in range(nodes))]
    missed = []
    for name in tone:
        t, p, h = tone[name], peak[name], predicted[name]
        distances = [window_distance(vcm[name], w) * 1e3 for w in node_windows[name]]
        lines.append(f"{name:10} {t['code']:4d} {vcm[name]:6.3f} {t['hd3_dbc']:7.1f} {t['node1_hd3_dbc']:7.1f} "
                     f"{p['node1_hd3_dbc']:7.1f} {h['output_dbc']:7.1f} {h['node1_peak_dbc']:7.1f} "
                     + " ".join(f"{d:+6.1f}" for d in distances))
        if t["hd3_dbc"] > aim or p["node1_hd3_dbc"] > aim:
            missed.append(name)
    lines.append("")
    lines.append(f"HD3 holds {margin:g} dB inside the limit at every corner and crossing." if not missed else
                 f"HD3 is less than {margin:g} dB inside the limit at {', '.join(missed)}.")
    return "\n".join(lines), missed
