# Measurement script

The pump benches write every node voltage to a binary raw file at the time points that ngspice chose, and `benches/measure.py` turns that file into figures. Stress and forward bias need the netlist as well. The script reads the deck that ngspice ran (run.sp) and the project files it includes, flattens the subcircuits and lists every instance of sg13_lv_nmos and sg13_lv_pmos with its four nodes, named as ngspice names them in the raw file (`xpump.xstage2.vc`, ground is `0`).

Each subcommand prints its figure as a "name = number" line, so a bench can run it as its `post` command. Stress and forward bias also print one line that names the worst device. Any failure (a missing or damaged file, a missing vector, an empty window, a netlist line that is not understood) exits with status 1 and prints no figure.

## Figures

| subcommand | figure | default name |
| --- | --- | --- |
| stress | largest of \|Vgs\|, \|Vgd\| and \|Vds\| over every MOS, in V | stress_v |
| forward | longest contiguous forward bias beyond 0.4 V of a source, drain or well junction, in ns | forward_ns |
| ripple | peak to peak of a node, in mV | ripple_mv |
| mean | time-weighted mean of a vector or of the product of two, times `--scale` | mean |
| edges | count and times of rising crossings of a level, in us | edge_count, edge_N_us |
| wake | time from `--begin` until a node first reaches a fraction of a reference, in us | wake_us |
| census | every device pair above `--level` (1.25 V) and every junction forward beyond 0.4 V for longer than `--shortest` (1 ns), worst first | census_stress_count, census_forward_count |

The junctions are the source and drain of every MOS against its bulk, and the well of every PMOS against the substrate. A forward interval is timed between interpolated crossings of 0.4 V, and an interval that the window cuts is counted up to the window edge.

## Windows

`--from` and `--to` take a time (`2u`, `1.5e-6`) or a rising edge, written `edge:NODE:LEVEL:N` (the Nth rising crossing of LEVEL over the whole run, where a negative N counts from the end). The window is interpolated at both ends. A window outside the simulated time is an error, because a run that stopped early must not pass.

## Netlists

- Kit model libraries (paths under `libs.tech/ngspice/models`) are skipped, and every other `.include` is followed, first relative to the including file and then from the folders given by `--path` (default the current folder, which is the project root under signoff).
- `.lib` may only call the kit's model libraries, and `.if` blocks are rejected.
- An instance of a subcircuit that is neither defined in the project nor a kit cell is an error.

## Usage in a bench

```
post = "python3 benches/measure.py stress && python3 benches/measure.py forward"
```

The run folder defaults to `$SIGNOFF_DIR`, the raw file to `pump.raw` and the netlist to `run.sp`. A negative scale must be written `--scale=-1e6`, because a bare `-1e6` is read as an option.
