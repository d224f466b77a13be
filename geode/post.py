# ============================================================================
# post.py   Figures computed from the waveforms a bench wrote
# ============================================================================

import os
import sys
from pathlib import Path

from geode import measure

THD_FREQUENCY_HZ = 25.0
PASSED_TONE_HZ   = 10.0
STOPPED_TONE_HZ  = 1000.0


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RuntimeError("SIGNOFF_DIR is not set")
    return Path(folder)


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def thd(folder):
    time, output = measure.read_columns(folder / "thd.txt", 2)
    yield "thd_pct", measure.thd_pct(time, output, THD_FREQUENCY_HZ)


def transient(folder):
    time, output, ideal = measure.read_columns(folder / "transient.txt", 3)
    yield "rejection_db", measure.rejection_db(time, output, PASSED_TONE_HZ, STOPPED_TONE_HZ)
    time, output = measure.whole_periods(time, output, PASSED_TONE_HZ)
    ideal = ideal[:len(output)]
    yield "tracking_error_pct", measure.tracking_error_pct(output, ideal)


def loop(folder):
    frequency, *parts = measure.read_columns(folder / "loop.txt", 5)
    integrator = parts[0] + 1j * parts[1]
    biquad = parts[2] + 1j * parts[3]
    yield "integrator_margin_deg", measure.phase_margin_deg(frequency, integrator)
    yield "biquad_margin_deg", measure.phase_margin_deg(frequency, biquad)


BENCHES = {"thd": thd, "transient": transient, "loop": loop}


# ----------------------------------------------------------------------------
# Output steps
# ----------------------------------------------------------------------------
# The ideal filter sits at the top of the cutoff row, so that no filter
# within the specification makes larger steps on the same record.

FASTEST_CUTOFF_HZ = 120.0


def record(folder):
    time, signal, output = measure.read_columns(folder / "record.txt", 3)
    yield "step_ratio", measure.step_ratio(time, signal, output, FASTEST_CUTOFF_HZ)
    yield "largest_step_mv", 1e3 * measure.largest_step(output)


BENCHES["record"] = record


# ----------------------------------------------------------------------------
# Entry point
# ----------------------------------------------------------------------------

def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"Error: usage: python3 -m geode.post {{{'|'.join(BENCHES)}}}")
        return 2
    try:
        for name, value in BENCHES[arguments[0]](run_folder()):
            print(f"{name} = {value:.6g}")
    except (OSError, ValueError, RuntimeError) as error:
        print(f"Error: {arguments[0]}: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
