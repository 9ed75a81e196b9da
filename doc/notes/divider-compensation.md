# Divider compensation

The divider is compensated by three capacitors that split vout in the ratios of the string: one across the top resistor, one across the tap region and one across the bottom resistor. The top and bottom ones are trimmed by +40 fF and -80 fF to absorb the selection tree. With these alone and vout at 2.8 V, fb was still short of a 50 mV output step 10 ns after the edge, by 8% at typical and 16% at the slow corner with code 8.

The cause is the comparator input on fb. With a 1 fF load in its place, the same divider was within 8% at 10 ns. As fb rises, the input device swings its own drain by several times as much, so its Miller capacitance draws more charge than the gate area suggests. The charge must come through up to 45 kOhm of string and four pass gates in series. The effect depends on the comparator state. It is largest with fb well away from vref, where the input pair is fully steered and the far drain moves most.

We added a 15 fF feed capacitor from vout to fb. It carries the charge that the comparator input takes near its threshold, at about the right ratio for every code. With vout held at 2.8 V, code 12 puts fb 27 mV below vref, and there fb was still 19% short at 10 ns at the slow corner. In regulation fb stays within about 15 mV of vref, so the block testbench steps vout from the set point of each code, and fb starts near vref. It reports the worst error of fb against the ideal step from 10 ns to 200 ns after the edge.

| corner | code 0 | code 4 | code 8 | code 12 | code 15 |
| --- | --- | --- | --- | --- | --- |
| slow | +5.0% | -4.7% | -5.3% | +5.4% | +6.2% |
| typical | +2.2% | -4.5% | -5.2% | +3.0% | +3.7% |
| fast | -2.7% | -6.6% | -6.6% | -3.0% | -4.8% |

Note that the feed capacitor is sized for this comparator. A change to its input pair needs a new value, and the code 8 error is the figure to watch.
