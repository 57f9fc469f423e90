"""Output amplitude of each code step of the staircase and chip decks."""

import os
import sys

import measure

CARRIER = 2.4e9
PERIOD = 1 / CARRIER
FIRST_CODE_NS = 0.6
CODE_CYCLES = 8

# The code lists of tb/lynsa_player.sv, in playing order
PLAYS = {
    "staircase": list(range(56, 72)),
    "chip": [52, 126, 8, 89, 63, 64, 20, 110, 32, 100, 75, 40],
}

WEIGHTS = [1, 2] + [4] * 15


def commanded_level(table, time):
    """Units of Cu x VDD that the buffered EN and HI ask for at a moment."""
    level = 0
    for bit, weight in enumerate(WEIGHTS):
        for kind in ("en", "hi"):
            voltage = measure.value_at(table["time"], table[f"v({kind}{bit})"], time)
            rail = measure.value_at(table["time"], table["v(vdrv)"], time)
            if voltage > 0.9 * rail:
                level += weight
            elif voltage > 0.1 * rail:
                raise measure.MeasureError(f"{kind}{bit} sits at {voltage:.3f} V at {time * 1e9:.2f} ns")
    return level


def step_amplitudes(table, count):
    """Fundamental of OUT over cycles 4 to 7 of each code step."""
    amplitudes = []
    levels = []
    for step in range(count):
        start = FIRST_CODE_NS * 1e-9 + step * CODE_CYCLES * PERIOD
        amplitudes.append(abs(measure.phasor(table["time"], table["v(out)"], CARRIER, start + 4 * PERIOD, 3)))
        levels.append(commanded_level(table, start + 5.5 * PERIOD))
    return amplitudes, levels


def main(play, folder):
    codes = PLAYS[play]
    table = measure.read_table(os.path.join(folder, f"{play}.txt"))
    amplitudes, levels = step_amplitudes(table, len(codes))
    expected = [min(code, 126) for code in codes]
    if levels != expected:
        raise measure.MeasureError(f"the decoder commanded {levels}, the play list is {expected}")
    for code, amplitude in zip(codes, amplitudes):
        print(f"amplitude_{code}_mv = {amplitude * 1e3:.3f}")
    if play == "staircase":
        print(f"falls = {measure.falls(amplitudes)}")
    else:
        print(f"order_errors = {measure.order_errors(codes, amplitudes)}")


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in PLAYS:
        sys.exit(f"usage: envelope.py {' | '.join(PLAYS)}")
    try:
        main(sys.argv[1], os.environ.get("SIGNOFF_DIR", "."))
    except measure.MeasureError as error:
        sys.exit(f"envelope: {error}")
