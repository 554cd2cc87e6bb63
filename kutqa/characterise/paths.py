import os
import sys
from pathlib import Path

from kutqa import spice
from kutqa.characterise import clock

PERIOD = 2e-9
RELEASE = 0.5e-9
SETTLED = 8e-9
STOP = 15e-9
PULSES = 2
# skew mode integrates the narrow pulse on three units and the wide one on one
NARROW_UNITS, WIDE_UNITS = 3, 1


class PathsError(ValueError):
    pass


def body():
    """edge_comb in skew mode from the clock bench's quadrature sources with no skew between them, onto the lane's
    loads of ck0 and ck90 (the retimer's and multiplexers' pins and the parked integrator), with the rising and
    falling edges of p and n measured after the dividers settle."""
    lines = ["vdd vdd 0 {vdd}", "vlow low 0 0", "vhigh high 0 {vdd}",
             clock.clock_source("ck0_source", "ck0", PERIOD / 2, PERIOD / 2, PERIOD, None).strip(),
             clock.clock_source("ck90_source", "ck90", PERIOD / 2 + PERIOD / 4, PERIOD / 2, PERIOD, None).strip(),
             clock.level_source("rstb", [(0.0, 0), (RELEASE, 1)]).strip()]

    # retimer and multiplexer pins
    lines += [f"cpins_{phase} {phase} 0 {clock.CLOCK_PIN_FARADS:.3e}" for phase in ("ck0", "ck90")]

    lines += ["xcombiner ck0 ck90 low high low rstb p n vdd 0 edge_comb",
              "xintegrator p n ck0 high low low low high outp outn vdd 0 det_integ"]
    for node in ("p", "n"):
        for edge in ("rise", "fall"):
            for count in range(1, PULSES + 2):
                lines.append(f".measure tran {node}_{edge}{count} when v({node})={{vdd/2}} {edge}={count} "
                             f"td={SETTLED:.6g}")
    lines.append(f".tran 1p {STOP:.6g} 0 5p")
    return "\n".join(lines)


def expected():
    return [f"{node}_{edge}{count}" for node in ("p", "n") for edge in ("rise", "fall")
            for count in range(1, PULSES + 2)]


def mean_high(values, node, period=PERIOD):
    """Mean high time of the first PULSES pulses of node after the settling time, each rise paired with the first
    fall after it."""
    try:
        rises = [values[f"{node}_rise{k}"] for k in range(1, PULSES + 1)]
        falls = [values[f"{node}_fall{k}"] for k in range(1, PULSES + 2)]
    except KeyError as missing:
        raise PathsError(f"no value {missing} for node {node}") from None
    highs = []
    for rise in rises:
        later = [fall for fall in falls if fall > rise]
        if not later:
            raise PathsError(f"{node} does not fall after its rise at {rise:.4g} s")
        high = min(later) - rise
        if not 0 < high < period:
            raise PathsError(f"{node} is high for {high:.4g} s in a {period:.4g} s period")
        highs.append(high)
    return sum(highs) / len(highs)


def figures(values):
    """skew_offset_ps: the quadrature skew at which the integrator's weighted charges of p and n balance, from
    pulses taken with no skew between the bench sources; positive where ck90 must be late."""
    narrow, wide = mean_high(values, "p"), mean_high(values, "n")
    # each ps of ck90 lateness widens p and narrows n by one ps
    offset = (wide * WIDE_UNITS - narrow * NARROW_UNITS) / (NARROW_UNITS + WIDE_UNITS)
    return {"skew_offset_ps": offset * 1e12, "narrow_ps": narrow * 1e12, "wide_ps": wide * 1e12}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", Path("build/run") / spice.corner_name() / "paths"))
    values = spice.run(spice.deck("detector p and n paths", body(), folder), folder, "paths", expect=expected())
    for name, value in figures(values).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
