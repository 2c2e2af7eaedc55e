# Duty bench seeds that drew the same mismatch

The duty bench of commit da20beb read 43.64 to 43.67 % over two seeds, which looked like a
small mismatch spread. Its first run on the new buffer showed every one of 20 seeds between
48.945 and 48.998 % at tt, the same cycle by cycle (design run of the working tree before
commit 4ba36de, schematic).

## Cause

The seed loop sat in a `.control` block that the deck includes (`duty_mc.spice`). In an
included file ngspice drops the rest of a line from a blank followed by `$` as a comment, so
`setseed $seed` ran as a bare `setseed` and the generator was never reseeded. Every seed then
drew the first draw of the default seed. `echo "seed $seed done"` and `write duty_$seed` kept
working, because the `$` is inside quotes or follows no blank, so the log looked complete.

## Fix

The driver writes each seed out in full (`setseed 7`, the alter list, the transient). After the
alters, it prints the vt shift of one buffer device for each seed, and the bench stops unless
every seed's shift is nonzero and different from every other. The two-seed figure of commit
da20beb is one mismatch draw, not two.
