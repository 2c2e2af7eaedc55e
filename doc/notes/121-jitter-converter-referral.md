# Jitter bench: converter noise referred through its falling gain

- **Failed:** the first estimate at tt put 0.99 ps of the 1.13 ps on the converter, with its
  `vc`-referred noise rising from 15 nV/sqrt(Hz) at 10 MHz to 37 nV at 1 GHz and 146 nV at
  4 GHz, although the cells' current noise from the converter stays within 14 to 24 pA/sqrt(Hz)
  over the same range.
- **Cause:** the bench divided the cells' current noise by the converter's gain at each
  frequency (`.noise`'s input-referred density). Above the regulation loop's bandwidth the
  gain from `vc` falls, so the division inflated the high-frequency part, which the
  edge-by-edge model then turned into period noise through the ring's DC K_T.
- **Fix:** the current noise is referred to `vc` by the gain at the lowest frequency of the
  sweep (1 kHz), so that S_vc K_T² is the period noise that the current noise causes at every
  frequency. At tt rj_conv_ps fell from 0.992 to 0.829 ps and rj_ps from 1.131 to 0.993 ps
  (design runs, schematic).
