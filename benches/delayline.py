import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches import delayline_dac, delayline_holds, line_curve, spacing, training
# the duty, rotator and start-up benches take these from here
from benches.line_deck import MISMATCH_SEEDS, delay_line, mismatch_context, tap_loads, workers  # noqa: F401
from benches.spice import Context, SimulationError
from model import figures as model_figures

SAMPLES = [("nominal", None)] + [(f"seed{seed}", seed) for seed in MISMATCH_SEEDS]


def code_range(codes):
    """Lowest and highest of CODES."""
    codes = [int(code) for code in codes]
    if not codes:
        raise ValueError("no codes")
    return min(codes), max(codes)


def logic_codes(ctx, curves):
    """The code that the logic's calibration finds on the model of each sample's curve, by name."""
    try:
        found = training.line_codes(ctx.dir / "line_codes", {curve.name: curve.figures for curve in curves})
    except training.TrainingError as error:
        raise SimulationError(f"the logic's calibration on the curves: {error}") from None
    failed = [f"{name} (fail code {result.fail_code})" for name, result in found.items()
              if not result.done or result.fail_code]
    if failed:
        raise SimulationError("the logic's calibration fails on the model of " + ", ".join(failed))
    return {name: result.code for name, result in found.items()}


def code_gap(holds):
    """Largest |logic's code - code at which the transistor detectors flip| over HOLDS, and whether
    every sample's detectors flipped within the bench's reach (else the figure is a lower bound)."""
    if not holds:
        raise ValueError("no holds")
    gaps = [abs(hold.code - hold.flip) if hold.flip is not None else None for hold in holds]
    if any(gap is None for gap in gaps):
        return line_curve.FLIP_LIMIT + 1, False
    return max(gaps), True


def step_figures(holds):
    """Over HOLDS: the largest tap error after a step of one code from the logic's code, and the
    largest and the least settled step of the eight-stage delay a code."""
    if not holds:
        raise ValueError("no holds")
    errors = [error for hold in holds for _, _, error in hold.errors]
    steps = [step for hold in holds for step in delayline_holds.settled_steps(hold.delays)]
    if not errors:
        raise ValueError("no step of one code from a logic's code")
    return max(errors), max(steps), min(steps)


def curve_gap(curve, hold):
    """The settled delay held at the logic's code against the curve's, s."""
    figures = curve.figures
    return hold.delays[hold.code] - float(np.interp(hold.code, figures.curve_codes, figures.curve_delays))


def held_codes(curve, hold):
    """Code: whether t9 had edges, for every code that the sample's runs held."""
    held = {read.code: read.alive for read in curve.coarse + curve.fine}
    held.update({code: True for code in hold.delays})
    return held


def ps(values):
    return " ".join(f"{value * 1e12:.1f}" for value in values)


def main():
    dac = None
    try:
        ctx = Context()
        dac = delayline_dac.start_sweep(ctx)

        # CURVES
        with ThreadPoolExecutor(max_workers=workers()) as pool:
            jobs = [pool.submit(line_curve.line_curve, ctx, name, seed) for name, seed in SAMPLES]
            curves = [job.result() for job in jobs]
        for curve in curves:
            figures = curve.figures
            model_figures.dump(figures, ctx.dir / f"{curve.name}_line.toml")
            points = ", ".join(f"{code}: {delay * 1e12:.1f}" for code, delay in zip(figures.curve_codes, figures.curve_delays))
            remark = f" ({curve.excess_remark})" if curve.excess_remark else ""
            print(f"{curve.name}: curve {points} ps; nearest the crossing {figures.calibrated_code}; detector offset "
                  f"{figures.detector_offset * 1e12:.1f} ps ({curve.offset_misreads} reads against it), coarse excess "
                  f"{figures.coarse_excess * 1e12:.1f} ps{remark}, capture {figures.capture * 1e12:.1f} ps, settling "
                  f"{figures.settle * 1e9:.2f} ns", file=sys.stderr)

        # THE LOGIC'S CODES HELD
        codes = logic_codes(ctx, curves)
        with ThreadPoolExecutor(max_workers=workers()) as pool:
            jobs = [pool.submit(delayline_holds.hold_code, curve, codes[curve.name]) for curve in curves]
            holds = [job.result() for job in jobs]
        for hold in holds:
            reads = ", ".join(f"{code}: {share:.2f}" for code, share in sorted(hold.reads.items()))
            print(f"{hold.name}: logic's code {hold.code}, detectors flip at "
                  f"{hold.flip if hold.flip is not None else 'no code held'} (share of long reads {reads}), "
                  f"pd_coarse long at the code in {hold.coarse:.2f} of its reads; spacings in ps: {ps(hold.spacings)}",
                  file=sys.stderr)

        # FIGURES
        nominal, seeds = holds[0], holds[1:]
        rows = np.array([hold.spacings for hold in seeds])
        figure = spacing.spacing_figure(nominal.spacings, rows)
        low, high = code_range([hold.code for hold in holds])
        gap, reached = code_gap(holds)
        if not reached:
            print(f"the detectors of some sample do not flip within {line_curve.FLIP_LIMIT} codes of the "
                  f"logic's code: dl_code_gap is a lower bound", file=sys.stderr)
        duties = [duty for hold in holds for duty in hold.duties]
        transient, step_max, step_min = step_figures(holds)
        gaps = [curve_gap(curve, hold) for curve, hold in zip(curves, holds)]
        # The logic's result check needs pd_coarse short at the code
        coarse_long = [hold.name for hold in holds if hold.coarse >= 0.5]
        if coarse_long:
            print("pd_coarse reads long at the logic's code, where the logic's result check needs it short: "
                  + ", ".join(coarse_long), file=sys.stderr)
        # A pulse still narrowing at the end of the hold counts as dying
        lowest_dead = [curve.name for curve in curves if not curve.lowest.alive or not curve.lowest_settled]
        for curve in curves:
            if not curve.lowest.alive:
                print(f"{curve.name}: no edge to t9 at code 0, the last tap with edges t{curve.lowest.live_tap}",
                      file=sys.stderr)
            elif not curve.lowest_settled:
                print(f"{curve.name}: t9's pulses at code 0 still narrow at the end of the hold, "
                      f"{curve.lowest_high * 1e12:.0f} ps high", file=sys.stderr)
        lowest_highs = [curve.lowest_high for curve in curves if curve.lowest.alive]
        divider = [count for curve, hold in zip(curves, holds) for count in curve.divider + hold.divider]

        # DEAD CODES
        currents = delayline_dac.sweep_currents(ctx, dac)
        dac = None
        turns = {name: delayline_dac.reversals(values) for name, values in currents.items()}
        dead = delayline_dac.dead_codes(currents, held_codes(curves[0], nominal))
        if dead is None:
            print("a starve current does not rise at every code (" + ", ".join(
                f"{name} {count}" for name, count in turns.items()) + "), so the held codes do not bound the dead ones",
                file=sys.stderr)
    except (SimulationError, ValueError) as error:
        print(f"delayline bench failed: {error}", file=sys.stderr)
        return 1
    finally:
        if dac is not None:
            dac.join()
    for index, value in enumerate(nominal.spacings, start=1):
        print(f"nominal_spacing_{index}_ps = {value * 1e12:.2f}")
    for index, value in enumerate(rows.std(axis=0, ddof=1), start=1):
        print(f"sigma_spacing_{index}_ps = {value * 1e12:.2f}")
    print(f"spacing_error_ps = {figure * 1e12:.2f}")
    print(f"code = {nominal.code}")
    print(f"code_min = {low}")
    print(f"code_max = {high}")
    print(f"dl_code_gap = {gap}")
    print(f"coarse_long_samples = {len(coarse_long)}")
    print(f"duty_min_pct = {100 * min(duties):.2f}")
    print(f"duty_max_pct = {100 * max(duties):.2f}")
    print(f"power_mw = {nominal.power * 1e3:.3f}")
    print(f"curve_gap_ps = {max(abs(each) for each in gaps) * 1e12:.2f}")
    print(f"step_transient_ps = {transient * 1e12:.2f}")
    print(f"step_max_ps = {step_max * 1e12:.2f}")
    print(f"step_min_ps = {step_min * 1e12:.2f}")
    print(f"settle_ns = {max(curve.figures.settle for curve in curves) * 1e9:.2f}")
    print(f"code_zero_dead_samples = {len(lowest_dead)}")
    if lowest_highs and not lowest_dead:
        print(f"code_zero_t9_high_ps = {min(lowest_highs) * 1e12:.1f}")
    print(f"starve_reversals = {sum(turns.values())}")
    if dead is not None:
        print(f"dead_codes = {dead}")
    if divider:
        print(f"divider_spans = {sum(spans for spans, _ in divider)}")
        print(f"divider_errors = {sum(errors for _, errors in divider)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
