# Estimated loads in the drawn cells

The first LVS run of the drawn core failed on all four blocks, because their schematics still
held the kit's `cparasitic` wire, well and bottom-plate loads. LVS takes these for ideal
elements, which no layout can match.

We took the loads out of stage1, stage2, booster and levelshift. The extracted netlist of each
block now carries its wiring, well and Metal5 bottom-plate capacitance, so a drawn block is
simulated from its extraction. The schematic of the whole pump loses these estimates too,
which makes it slightly optimistic until the pump benches run on the extracted blocks.

On the earlier circuits the steady bench at tt on the schematics gave these figures with the
estimates and without them (both with the 5 pF capacitor units):

| figure | with estimates | without |
| --- | --- | --- |
| output at 20 uA | 2.806 V | 2.804 V |
| ripple at 20 uA | 89.0 mV | 87.3 mV |
| ripple at no load | 70.7 mV | 46.1 mV |
| efficiency at 20 uA | 58.8 % | 64.7 % |
| no-load supply current | 5.38 uA | 6.69 uA |
| stress | 1.86 V | 1.69 V |
| forward bias | 5832 ns | 987 ns |

The efficiency gain is the missing bottom-plate load, so these figures hold only until the pump
benches run on the extracted blocks.

The comparison has not been repeated on the present circuits. With the estimates the steady
deck stopped at its operating point with 'timestep too small'. Without them it ran for more than
30 minutes at tt and was stopped before it finished.
