# Stage 1 through power-down entry

The enable of the plates was cleared as soon as run fell. At entry both stage 1 plates then
went low while v2 was still held up by the charge on Cv2 and the stage 2 capacitors, and the
flying nodes were left near the level of v2. At the re-enable in pdentry the first plate edge
put 1.39 V on a stage 1 plate driver (tt, extracted core).

The enable stages are now cleared only once bias_en is low too. Through an entry the clock
stops at its first gate and stage 1 keeps the phase it had, so its flying nodes stay charged
as in operation and a re-enable continues from there. The plates go low when bias_en falls at
the end of the entry, after the pre-charge has brought v2 down to vdd.
