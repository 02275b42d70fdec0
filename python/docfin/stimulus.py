"""Input sources of the clocked benches."""

FIRST_EDGE = 1e-9
PERIOD = 10e-9


def held_pwl(values, first=FIRST_EDGE, period=PERIOD):
    """PWL points that hold one value a sample; each value changes 2 ns after the edge before its own, inside the track phase."""
    points = [f"0 {values[0]:.6f}"]
    for index in range(1, len(values)):
        start = first + (index - 1) * period + 2e-9
        points.append(f"{start:.4e} {values[index - 1]:.6f}")
        points.append(f"{start + 0.2e-9:.4e} {values[index]:.6f}")
    return " ".join(points)
