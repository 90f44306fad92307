"""Prescaler period count"""

import bisect
import glob
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import edges  # noqa: E402

RIPPLE_BUDGET_PS = 350.0
COLUMNS = ("ck", "po", "d", "nprev", "nnext")


class PlanError(Exception):
    pass


def plan_segments(time, plan, clock_edges, vdd):
    """Counted segments of the plan as (start, stop, modulus).

    The plan input starts low (divide-by-4 flush), and every crossing after
    that opens a segment: divide-by-5 while it is high, divide-by-4 while it
    is low. The stretch after the last crossing only closes the last period.
    """
    rises = edges.crossings(time, plan, vdd / 2, "rise")
    falls = edges.crossings(time, plan, vdd / 2, "fall")
    marks = sorted([(moment, 5) for moment in rises] + [(moment, 4) for moment in falls])
    if len(marks) < 2 or marks[0][1] != 5:
        raise PlanError("the plan needs a rise out of the flush and at least one more crossing")
    segments = []
    for (start, modulus), (stop, _) in zip(marks, marks[1:]):
        cycles = edges.count_between(clock_edges, start, stop)
        if cycles == 0 or cycles % modulus:
            raise PlanError(f"segment at {start * 1e9:.3f} ns holds {cycles} carrier cycles, "
                            f"not a whole number of divide-by-{modulus} periods")
        segments.append((start, stop, modulus))
    return segments


def lowest_between(time, values, start, stop):
    """Lowest sample of values at or after start and at or before stop."""
    first = bisect.bisect_left(time, start)
    last = bisect.bisect_right(time, stop)
    return min(values[first:last]) if last > first else None


def segment_decisions(decisions, launches, po_edges, record_end):
    """Decisions after a segment's first launch and before the PO edge that closes its last period."""
    closing = edges.first_after(po_edges, launches[-1])
    window_end = closing if closing is not None else record_end
    return [decision for decision in decisions if launches[0] < decision < window_end]


def count_run(columns, vdd):
    """Errors, divide-by-4 ripples (s) and divide-by-5 holds (V) of one run.

    A hold is the lowest n(m+1) from the carrier rise of a divide-by-5
    decision until the next carrier rise reaches 10% of VDD, before any
    footer conducts. n(m+1) must stay high all that time. A fall of n(m-1)
    counts as a decision only if n(m-1) stayed above mid-rail since the
    carrier last fell and stays below it until the carrier falls again.
    """
    time = columns["time"]
    clock_edges = edges.crossings(time, columns["ck"], vdd / 2, "rise")
    clock_starts = edges.crossings(time, columns["ck"], 0.1 * vdd, "rise")
    # PO rises a little after a carrier rising edge at slow corners, so periods
    # are counted on the falling edges, which launch PO and lie clear of it
    clock_falls = edges.crossings(time, columns["ck"], vdd / 2, "fall")
    po_edges = edges.crossings(time, columns["po"], vdd / 2, "rise")
    decisions = edges.crossings(time, columns["nprev"], vdd / 2, "fall")
    returns = edges.crossings(time, columns["nprev"], vdd / 2, "rise")
    ripple_ends = edges.crossings(time, columns["nnext"], 0.1 * vdd, "fall")

    errors = 0
    ripples = []
    holds = []
    for start, stop, modulus in plan_segments(time, columns["d"], clock_edges, vdd):
        expected = edges.count_between(clock_edges, start, stop) // modulus
        launches = [edge for edge in po_edges if start <= edge < stop]
        errors += abs(len(launches) - expected)
        for launch in launches:
            following = edges.first_after(po_edges, launch)
            if following is None:
                errors += 1
                continue
            if edges.count_between(clock_falls, launch, following) != modulus:
                errors += 1

        # every decision after the first launch of a divide-by-5 segment is a divide-by-5 one,
        # and a window that the record cuts is left out
        if modulus == 5 and launches:
            for decision in segment_decisions(decisions, launches, po_edges, time[-1]):
                clock = edges.last_before(clock_edges, decision)
                end = edges.first_after(clock_starts, decision)
                if clock is None or end is None:
                    continue
                risen = edges.last_before(returns, decision)
                back = edges.first_after(returns, decision)
                if risen is not None and risen > edges.last_before(clock_falls, decision):
                    continue
                if back is not None and back < edges.first_after(clock_falls, decision):
                    continue
                holds.append(lowest_between(time, columns["nnext"], clock, end))

        # every decision after the first launch of a divide-by-4 segment is a divide-by-4 one
        if modulus == 4 and launches:
            for decision in segment_decisions(decisions, launches, po_edges, time[-1]):
                clock = edges.last_before(clock_edges, decision)
                end = edges.first_after(ripple_ends, clock) if clock is not None else None
                following = edges.first_after(decisions, decision)
                if end is None or (following is not None and end > following):
                    # a ripple that does not end before the next decision is a lost period, not a figure
                    errors += 1
                    continue
                ripples.append(end - clock)
    return errors, ripples, holds


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd_text = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd_text:
        print("prescaler_count: SIGNOFF_DIR and SIGNOFF_VDD must be set", file=sys.stderr)
        return 2
    vdd = float(vdd_text)
    paths = sorted(glob.glob(os.path.join(folder, "count_*.dat")))
    if not paths:
        print(f"prescaler_count: no count_*.dat in {folder}", file=sys.stderr)
        return 2

    total_errors = 0
    worst = None
    hold = None
    for path in paths:
        try:
            columns = edges.read_columns(path)
            missing = [name for name in COLUMNS if name not in columns]
            if missing:
                raise ValueError(f"{path}: missing columns {', '.join(missing)}")
            errors, ripples, holds = count_run(columns, vdd)
        except (OSError, ValueError, PlanError) as problem:
            print(f"prescaler_count: {problem}", file=sys.stderr)
            return 1
        total_errors += errors
        if ripples:
            worst = max(ripples) if worst is None else max(worst, max(ripples))
        if holds:
            hold = min(holds) if hold is None else min(hold, min(holds))
        shown = f"{max(ripples) * 1e12:.1f} ps" if ripples else "none"
        held = f"{100 * min(holds) / vdd:.1f}% of VDD" if holds else "none"
        print(f"{os.path.basename(path)}: {errors} errors, {len(ripples)} divide-by-4 ripples, worst {shown}, "
              f"{len(holds)} divide-by-5 holds, lowest {held}")

    print(f"errors = {total_errors}")
    missing = []
    if worst is None:
        missing.append("divide-by-4 ripple")
    else:
        print(f"ripple_ps = {worst * 1e12:.2f}")
        print(f"ripple_margin_ps = {RIPPLE_BUDGET_PS - worst * 1e12:.2f}")
    if hold is None:
        missing.append("divide-by-5 hold")
    else:
        print(f"hold_pct = {100 * hold / vdd:.2f}")
    if missing:
        print(f"prescaler_count: no {' or '.join(missing)} measured", file=sys.stderr)
        # A ring that stopped has nothing to time, and its count already fails
        return 0 if total_errors else 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
