"""Figures of the channel bench, from the records its deck echoed into run.log."""

import os
import pathlib
import sys

from .measure import (CALIBRATION_DELAYS_NS, CALIBRATION_OFFSETS_NS, CLOCK_PERIOD_NS, INTERVALS_NS, MeasurementError,
                      calibrate, calibrated_errors, code_step_ps, parse_log, rising_valid_codes, stop_edge_ns,
                      worst_magnitude)

# Slots in the order of the deck: four photons about each calibration delay, the five
# intervals, then 6.0 ns twice with a second photon (in CHARGE, then in RUNDOWN)
SCHEDULE = ([CALIBRATION_DELAYS_NS[0] + offset for offset in CALIBRATION_OFFSETS_NS]
            + [CALIBRATION_DELAYS_NS[1] + offset for offset in CALIBRATION_OFFSETS_NS]
            + list(INTERVALS_NS) + [6.0, 6.0])
LOW_SLOTS, HIGH_SLOTS = range(0, 4), range(4, 8)
INTERVAL_SLOTS = range(8, 13)
REPEAT_SLOTS = (13, 14)
SINGLE_SLOTS = range(0, 13)
REPEAT_OF = 10

# The photon and clock reach their pins through equal buffers, but the drawn gate loads
# CLK with more wire than PHOTON, so every interval at the pins is 20 to 30 ps longer
# than scheduled. That common offset is taken out first, and each slot must then match
# to a few ps. A whole clock period off means the gate caught the photon with another
# edge, which is a conversion failure.
MATCH_NS = 0.03
OTHER_EDGE_NS = 0.5


def figures(text):
    clock, records = parse_log(text, len(SCHEDULE))
    offsets = {slot: stop_edge_ns(clock, record["run"]) - record["photon"] - scheduled
               for slot, (record, scheduled) in enumerate(zip(records, SCHEDULE)) if record is not None}
    same_edge = sorted(offset for offset in offsets.values() if abs(offset) < OTHER_EDGE_NS)
    pin_offset = same_edge[len(same_edge) // 2] if same_edge else 0.0

    codes, intervals, rundowns = [], [], []
    for slot, (record, scheduled) in enumerate(zip(records, SCHEDULE)):
        if record is None:
            codes.append(None)
            intervals.append(None)
            rundowns.append(None)
            continue
        interval = scheduled + offsets[slot]
        if OTHER_EDGE_NS > abs(offsets[slot]) and abs(offsets[slot] - pin_offset) > MATCH_NS:
            raise MeasurementError(f"slot {slot}: interval {interval:.4f} ns at the pins, scheduled {scheduled:.4f} ns, "
                                   f"common offset {pin_offset:.4f} ns")
        caught = abs(offsets[slot] - pin_offset) <= MATCH_NS
        codes.append(record["code"] if caught and not record["overflow"] else None)
        intervals.append(interval)
        rundowns.append(record["trip"] - record["run"])

    result = {"pin_offset_ps": pin_offset * 1000}
    for number, slot in enumerate(INTERVAL_SLOTS, 1):
        result[f"code_{number}"] = codes[slot] if codes[slot] is not None else -1
    result["valid_codes"] = rising_valid_codes([codes[slot] for slot in INTERVAL_SLOTS], [False] * len(INTERVAL_SLOTS))

    # A second photon is judged by how far it moved the rundown, one clock period being
    # one LSB, because a trip next to a clock boundary turns any small move into a code.
    if rundowns[REPEAT_OF] is not None and all(rundowns[slot] is not None for slot in REPEAT_SLOTS):
        result["repeat_rundown_lsb"] = worst_magnitude(
            [(rundowns[slot] - rundowns[REPEAT_OF]) / CLOCK_PERIOD_NS for slot in REPEAT_SLOTS])
    if codes[REPEAT_OF] is not None and all(codes[slot] is not None for slot in REPEAT_SLOTS):
        result["repeat_code_change"] = worst_magnitude([codes[slot] - codes[REPEAT_OF] for slot in REPEAT_SLOTS])

    single = [slot for slot in SINGLE_SLOTS if intervals[slot] is not None]
    result["code_step_ps"] = code_step_ps([intervals[slot] for slot in single], [rundowns[slot] for slot in single])

    calibration = [codes[slot] for slot in (*LOW_SLOTS, *HIGH_SLOTS)]
    if None in calibration:
        raise MeasurementError("a calibration conversion gave no valid code")
    gain, offset = calibrate(calibration[:4], calibration[4:], *CALIBRATION_DELAYS_NS)
    measured = [slot for slot in INTERVAL_SLOTS if codes[slot] is not None]
    if len(measured) < len(INTERVAL_SLOTS):
        raise MeasurementError("an interval conversion gave no valid code")
    errors = calibrated_errors([codes[slot] for slot in measured], [SCHEDULE[slot] for slot in measured], gain, offset)
    result["cal_gain_codes_per_ns"] = gain
    result["cal_offset_codes"] = offset
    result["cal_error_lsb"] = worst_magnitude(errors)
    return result


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    log = folder / "run.log"
    if not log.is_file():
        sys.exit(f"channel_post: no {log}")
    try:
        values = figures(log.read_text(errors="replace"))
    except MeasurementError as error:
        sys.exit(f"channel_post: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
