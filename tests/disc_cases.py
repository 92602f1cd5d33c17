# ============================================================================
# disc_cases.py    made-up firing-charge searches for the tests
# ============================================================================


def search_lines(threshold, ithr="1u", leak="0", low=0.2, high=1.2, halvings=7, out_per_fc=24.8e-3,
                 idle=-0.08):
    """Search steps as disc_search.inc writes them, for a pixel that fires
    at threshold fC: out_peak scales with the charge, cmp_peak crosses zero
    at the threshold."""
    lines = []

    def step(q):
        fired = int(q >= threshold)
        lines.append(f"step {ithr} {leak} {q:.6g} {fired} 3.5e-07 {q * out_per_fc:.6g} "
                     f"{idle * (1 - q / threshold):.6g}")
        return fired

    step(low)
    step(high)
    for _ in range(halvings):
        middle = (low + high) / 2
        if step(middle):
            high = middle
        else:
            low = middle
    return lines
