#!/usr/bin/env python3
"""Types out the model bench's pairs logs in tests/cases (python3 tests/cases/make_model_cases.py)."""
from pathlib import Path

HERE = Path(__file__).resolve().parent
CODES = 64
LSB = 1 / 64
COARSE = 10
STEP = 0.001
HALF_WINDOW = 0.08
LENGTH = 171

# trip errors in uA: a small spread everywhere and one large error at a chosen pair
SPREAD = 0.002
UPPER_WORST = ((5, 9), 0.012)
LOWER_WORST = ((40, 3), 0.017)
TWO_CHANGES = (7, 7)
NO_CHANGE = (8, 8)


def points_before(error):
    """Points of a sweep before its change of state for a trip this far beyond the ideal."""
    return round((error + HALF_WINDOW) / STEP + 0.5 + COARSE)


def lines(upper_worst, lower_worst):
    text = []
    for a in range(CODES):
        for b in range(CODES):
            upper = upper_worst[1] if (a, b) == upper_worst[0] else SPREAD * (1 if (a + b) % 2 else -1)
            lower = lower_worst[1] if (a, b) == lower_worst[0] else SPREAD * (1 if a % 3 else -1)
            changes = 2 if (a, b) == TWO_CHANGES else 0 if (a, b) == NO_CHANGE else 1
            text.append(f"up {a} {b} {points_before(upper)} {changes} {LENGTH}")
            text.append(f"down {a} {b} {points_before(lower)} {changes} {LENGTH}")
    return text


def main():
    # upper trip worst at 1.2 % of I_REF, then the lower trip worst at 1.7 %
    (HERE / "model_pairs_upper.log").write_text("\n".join(lines(UPPER_WORST, ((40, 3), 0.009))) + "\n")
    (HERE / "model_pairs_lower.log").write_text("\n".join(lines(((5, 9), 0.012), LOWER_WORST)) + "\n")

    # a run cut short, and a line that cannot be read
    text = lines(UPPER_WORST, LOWER_WORST)
    (HERE / "model_pairs_short.log").write_text("\n".join(text[:-2]) + "\n")
    text[100] = "up 0 50 ninety 1 171"
    (HERE / "model_pairs_garbled.log").write_text("\n".join(text) + "\n")

    # a complex vector written by wrdata gives two columns of one name
    (HERE / "model_repeated_column.dat").write_text(
        " frequency gain cf cf\n 1 1354 -1.147e-12 0\n 10 1354 -1.147e-12 0\n")


if __name__ == "__main__":
    main()
