# Trim runs

The trim search (`benches/trim.py`, `make trim CORNER=...`) runs outside CI, because each
corner and each mismatch sample needs one or two 22 us whole-pump runs of about 40 minutes of
CPU on the extracted core. Its rows stay in signoff/pending until it runs in CI.

## tt, no mismatch

`make trim CORNER=tt` (signoff sim benches/trim.toml trim --corner tt --samples 0), one run.

- Divider ratio fb/vout from the block run: 0.2717 at code 0, 0.2500 at code 8, 0.2336 at
  code 15, about 0.9 % a code.
- Comparator trip points at fb from the block run: 0.70199 V rising, 0.69693 V falling.
- Chosen code 8. The whole-pump run at code 8 gave 2.8107 V mean at no load and 2.8039 V at
  20 uA, both inside 2.744 to 2.856 V and within half a step (14 mV) of 2.8 V, so no
  neighbour code was run.

## ss and ff, no mismatch

`signoff sim benches/trim.toml trim --corner slow` and `--corner fast`, one run each.

| corner | ratio at code 0, 8, 15 | trip up, down (V) | code | vout at no load | vout at 20 uA |
| --- | --- | --- | --- | --- | --- |
| tt | 0.27173, 0.24999, 0.23364 | 0.70199, 0.69693 | 8 | 2.8107 | 2.8039 |
| slow | 0.27158, 0.24995, 0.23368 | 0.70200, 0.69704 | 8 | 2.8147 | 2.7998 |
| fast | 0.27200, 0.25010, 0.23359 | 0.70227, 0.69670 | 8 | 2.8158 | 2.8006 |

Each corner chose code 8 and met both accuracy rows at it without a neighbour code. These
runs, and the tt run above, used the steady deck at ngspice's default trtol of 7, before
trtol 1 was added.

## Not run

The 8 mismatch samples of tt have not been run through the trim search, and the search does
not run in CI, so accuracy_0ua, accuracy_20ua, their mismatch rows and spread_untrimmed print
no figure in CI.
