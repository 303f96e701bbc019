"""A block bench run as a signoff command through the run store.

The loop and model benches characterise the same decks at the same corner, so each corner's
deck is simulated once in a whole check, by whichever bench reaches it first. The oscillator
bench's ring is then cold-started in the model at every ratio."""

import sys

from cordon import characterise, ring_start, spice


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in characterise.BENCHES:
        print(f"usage: python -m cordon.block {{{','.join(characterise.BENCHES)}}}", file=sys.stderr)
        return 2
    name = arguments[0]
    try:
        corner = spice.Corner()
        deck = spice.compose(corner, spice.ROOT / "bench" / f"{name}.sp", corner.folder)
        text, cpu, _, _ = spice.run(deck, corner.folder, cpu_seconds=characterise.CPU_S[name], memo=True)
    except (spice.SimulationError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    print(text)
    print(f"{name}: {cpu:.1f} s of CPU", file=sys.stderr)

    if name == "osc":
        return ring_start.run(text, corner.folder / "ring_start")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
