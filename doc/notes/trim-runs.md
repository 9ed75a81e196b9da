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

## Not run

The slow and fast corners and the 8 mismatch samples of tt have not been run through the
trim search, so accuracy_0ua, accuracy_20ua, their mismatch rows and spread_untrimmed print
no figure in CI.
