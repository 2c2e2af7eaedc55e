# Line bench: a 4 ps step moved the code steps by a fifth

- **Failed:** the line bench's steps at ff, -40 C zigzag from pair to pair (k 1->2 1.37 %,
  2->3 0.59 %, 4->5 1.06 %, 6->7 0.52 % at `vl`) where the banks' weights predict a smooth
  fall of about 0.9 to 0.6 %, and its largest step (1.37 %) is the figure that DR-4 judges
  (design run of commit 0ea7bc8, schematic, 4.1 and 4.3 minutes a tap).
- **Cause:** the decks run `tran 4p`, which also caps the time step at 4 ps. After a code
  change the ring's frequency read over two periods wanders by up to 0.14 % from one read
  to the next (k = 11 to 12 at `vl`: 4.2696 to 4.2816 GHz over 5 ns), and it reads 0.12 %
  low before the change. At 2 ps the same reads stay within 0.003 % (4.2797 to 4.2803 GHz)
  and at 1 ps within 0.001 % (4.2813 to 4.2816 GHz). The step 11->12 is 0.93 % at 1 and
  2 ps against 1.07 % in the bench's table. The ring settles within 0.25 ns of the change at
  1 and 2 ps, so the slots are not the cause.
- **Fix:** the line bench's mismatch runs take a 2 ps step; one costs about 1.5 times a
  4 ps run. The nominal part keeps 4 ps for now, because it runs in sign-off at 15 to 20
  minutes a corner-temperature. Its step figures carry up to about 0.15 % of period of
  numerical error, and its frequencies read 0.1 to 0.5 % low (highest at `vh`).
