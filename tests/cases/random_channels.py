"""Random channels for the router tests: 30 nets of 2 to 4 pins on the slots of 60 columns."""
import random

NETS = 30
COLUMNS = 60
SEEDS = range(1, 21)


def channel(seed):
    """Top and bottom pin lists of one channel, the same for the same seed."""
    rng = random.Random(seed)
    slots = [(column, side) for column in range(COLUMNS) for side in (0, 1)]
    sides = ([None] * COLUMNS, [None] * COLUMNS)
    for index in range(NETS):
        for column, side in rng.sample(slots, rng.randint(2, 4)):
            sides[side][column] = f"n{index}"
            slots.remove((column, side))
    return sides


if __name__ == "__main__":
    for seed in SEEDS:
        top, bottom = channel(seed)
        print(seed, " ".join(name or "." for name in top))
        print(" " * len(str(seed)), " ".join(name or "." for name in bottom))
