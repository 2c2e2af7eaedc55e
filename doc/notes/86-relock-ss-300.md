# relock at ss: 300 MHz is beyond the ss line once the model is loaded

- **Failed:** with the loaded fit, relock case d (250 to 300 MHz in fallback) at ss
  0.665 V does not relock within the bench's 5 us horizon at either temperature end
  (5.696 and 5.699 us printed as the time to the run's end), and the cold starts at
  300 MHz end in `cal_fail` (`coldstart_locked` = 2). Cases a, b, c and e relock
  within 0.805 us; tt relocks within 0.84 us and ff within 0.84 us (model bench
  design runs). On the unloaded fit ff missed (case c, 8.7 us) and ss met.
- **Cause:** the model's line now matches the line bench, and at ss its fastest point
  (k = 0, `vh`) is 4.584 GHz at -40 C and 4.599 GHz at 125 C, below the 4.8 GHz that
  300 MHz needs; the line bench's f_max there is 4.57 and 4.59 to 4.60 GHz
  (range_high). The logic flags it correctly with `cal_fail`.
- **Supply:** at ss 0.735 V the line reaches 4.918 and 4.985 GHz at k = 0, `vh`, and
  every relock case ends within 0.805 us with 4 of 4 cold starts (model bench design
  run), so the miss belongs to the low supply.
- **Stands:** the row waits on the ring's range at ss; the model and the logic have no
  part in it.
