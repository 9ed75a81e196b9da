# Trim runs

The trim search (`benches/trim.py`, `make trim CORNER=... SAMPLES=...`) chooses a code for one
corner or mismatch sample and confirms it on the whole pump. It runs outside CI, from
`benches/trim.toml`. Each corner and sample needs one block run of about 5 minutes and one or
two whole-pump runs of 15 us, each about 34 minutes of wall time beside seven other runs and
41 minutes in a CI run. The three corners and eight samples would add about 600 minutes
of CPU to CI, which would take its wall time on 8 cores to about 110 minutes, near the
120 minute limit (an estimate from the run times above, not a CI run). Its rows stay in
signoff/pending until it runs in CI.

## A CI run with a larger step bound

To bring that cost down, one CI run was started with the trim bench in `signoff/tekstak.toml`
and its whole-pump runs bounding the step at 2 ns instead of 0.2 ns, a setting that had moved
the tt means by 0.1 and 1.5 mV against half its tolerance (solver setting note, trim). In that
run the whole-pump run stopped with 'timestep too small' at node vref at ss (0.27 us), in
sample 2 (14.95 us) and in sample 3, while tt and ff ran through; the other samples were
still running when the CI run was stopped. The setting is not converged for every case, so
no figure of that run is used, and the bench went back outside CI with the steady bench's
0.2 ns bound. Why the solver fails at vref, the comparator's reference input, was not read.

## Method

- One block run of the stopped pump gives the divider ratio fb/vout of every code and the
  comparator trip points at fb. It is the steady deck with the clock and run held low, the
  trim pins stepped through the sixteen codes (2.5 us each, after 12 us for the divider string
  to settle) and vout held at 2.8 V from the bench, then ramped at 8 mV/us through the
  comparator window and back at the mid code. Its device lines are those of the whole-pump
  run, in the same order, so ngspice draws the same mismatch for both. Two decks that differed
  only in their sources and analyses gave the same operating point to eleven digits with the
  sample 1 header, and a different one with sample 2.
- The code whose predicted output, the window centre over the ratio, is nearest 2.8 V is run
  on the whole pump: the steady deck at that code, shortened to 15 us with the step to 20 uA at
  12 us, which leaves one whole no-load cycle (7 to 9 us at tt, solver setting note) before the step.
- A neighbour code is run only if the mean of the two confirmed loads misses 2.8 V by more than
  half a step, and the code with the smaller worst error of the two is kept.

The block run starts from the bench's held levels without an operating point (uic), because
the operating point of the stopped pump did not converge for six of the eight samples. A first
version stepped the codes 0.5 us apart after 3 us and read ratios up to 0.15 % off the
operating point at tt, since fb settles through the pass-gate tree with a time constant of
about 0.3 us; at 2.5 us a code, the ratios agree with the operating point to 0.01 %.

## tt and its eight mismatch samples

`signoff sim benches/trim.toml trim --corner tt --samples 8`, one run of each, on the circuit
of this revision, whose 40 um stage 1 refill NMOS was then a trial (stage 1 refill note). The
drawn blocks came from their extracted layouts. The predicted code is the one whose window
centre over its ratio is nearest 2.8 V; the untrimmed figure is the confirmed 20 uA mean moved
back to code 8 by the ratios.

| run | ratio at code 8 | trip up, down (V) | predicted | codes run | chosen | vout at no load | vout at 20 uA | untrimmed, 20 uA |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0.24997 | 0.70199, 0.69695 | 8 | 8 | 8 | 2.81339 | 2.80576 | 2.80576 |
| sample 1 | 0.25169 | 0.70332, 0.69830 | 9 | 8, 9 | 8 | 2.80053 | 2.79385 | 2.79385 |
| sample 2 | 0.24980 | 0.70281, 0.69740 | 8 | 8 | 8 | 2.81521 | 2.81027 | 2.81027 |
| sample 3 | 0.25238 | 0.70625, 0.70110 | 8 | 8 | 8 | 2.80313 | 2.79593 | 2.79593 |
| sample 4 | 0.25038 | 0.70286, 0.69760 | 8 | 8 | 8 | 2.81709 | 2.80307 | 2.80307 |
| sample 5 | 0.25091 | 0.69829, 0.69338 | 9 | 9 | 9 | 2.81816 | 2.80822 | 2.78011 |
| sample 6 | 0.25072 | 0.70421, 0.69876 | 8 | 8 | 8 | 2.80828 | 2.80556 | 2.80556 |
| sample 7 | 0.25073 | 0.70065, 0.69559 | 9 | 8, 9 | 8 | 2.80187 | 2.79212 | 2.79212 |
| sample 8 | 0.24925 | 0.70426, 0.69940 | 7 | 7 | 7 | 2.79719 | 2.79447 | 2.82505 |

Every run met both accuracy rows, 2.744 to 2.856 V: 2.7972 to 2.8182 V at no load and 2.7921
to 2.8103 V at 20 uA, at least 37 mV inside the band. Before trim the 20 uA mean spread from
2.7801 to 2.8251 V (sigma 13.5 mV over the eight samples). In samples 1 and 7 the predicted
code 9 missed 2.8 V by more than half a step on the whole pump, and code 8 was run and kept.
Where code 8 was run, the confirmed means sat 13 to 20 mV above the output that the window
centre predicts at no load and 6 to 10 mV above it at 20 uA, so the prediction leans low; the
search does not correct for that.

## ss and ff

`signoff sim benches/trim.toml trim --corner C --samples 0` at slow and at fast, one run each
on the circuit of this revision, with the steady bench's setting:

| corner | ratio at code 0, 8, 15 | trip up, down (V) | predicted | codes run | vout at no load | vout at 20 uA |
| --- | --- | --- | --- | --- | --- | --- |
| slow | 0.27156, 0.24991, 0.23370 | 0.70200, 0.69712 | 8 | 8 | 2.81344 | 2.80085 |
| fast | 0.27199, 0.25009, 0.23358 | 0.70228, 0.69668 | 8 | 8 | 2.81535 | 2.80298 |

Both chose code 8 and met both accuracy rows at it without a neighbour code, at least 40 mV
inside the band. Their whole-pump runs are the steady deck at code 8, and their means equal
the steady figures of the CI run of that revision to the last digit printed. Their no-load means
share the steady bench's start, whose operating point has more than one solution (design
review RC13, solver setting note), so they carry the same doubt as the steady no-load figures.
