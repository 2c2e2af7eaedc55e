# Detector path skew outside +-0.5 ps at the cold crossings

The pfd_paths unit deck reads a ref path less fb path skew of -0.59 ps at ss, 0.665 V, -40 C (spreads 1.2) and -0.92 ps at ff, 0.735 V, -40 C (spreads 1.2), outside the deck's +-0.5 ps. At the hot crossings it reads +0.17 and +0.33 ps (schematic, `build/cross/pfd_paths_a` to `pfd_paths_d`, 2026-12-22). The skew at the deck's nominal ss and ff corners was not run for comparison.

The block is not changed here. The cold cases are where the ring cell's slow fb edge and the sharp ref edge differ most.
