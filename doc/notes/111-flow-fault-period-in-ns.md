# The clock period written in ns stops the flow bench instead of failing a row

The first candidate for the layout fault was the clock period written in ns (`set clk_period
2.0`) in asap7's ps constraints, which gives a 2 ps clock. Timed on the clean routed block with
that constraint file, the flow script exited 1 before printing a figure: "143 register clock
pins not on one 2.0 ns clock" (design run of commit 00ad278). A bench that stops is a crash to
sign-off, not a catch.

## Cause

The script refuses to print slack unless every register's clock pin is on exactly one clock of
2.0 ns, the period the flow rows are defined at. That check is meant to stop a wrong clock
from giving figures, so it stops this slip too.

## Fix

The planted slip is the I/O budget written as a percentage (`set io_fraction 20` for 0.2).
The clock stays at 2.0 ns and every input and output delay becomes 40 ns, so the flow runs to
the end and prints setup_slack_ns = -78.25 ns, and the flow_setup row fails by its figure
(`signoff sim signoff/mdll.toml flow` on patched copies of commits 00ad278 and 2198bd5, 3.8
and 3.7 minutes on 3 cores).
