# Lamtic review table

The project's record of the findings of "Lamtic MDLL — design review of the plan"
(DR-1 to DR-9) and of the second review of the plan (cases R2-1, R2-2), with the
deck or bench that covers each and its status. "open" means a later issue covers
it; each open item also stands on `signoff/pending`. Figures name their run.

| Finding | What it guards | Covered by | Status |
|---|---|---|---|
| DR-1 launch on the wrong reference edge | one calibration trial from `hold` launches on ref's rise; `early` right for a fast and a slow code | `benches/dr1.sp` (two whole cores, k = 0 and 62, tt), in `make test` | met at tt (CI run of commit cdb1e3a: x falls 13.1 ps after ref for both codes; `early` 1 at k = 0, 0 at k = 62); other corners open |
| DR-2 select cannot cover a code step's error | ref shifted +-0.4 T_out at 3.2 and 4.8 GHz: no missed injection, injected cycle within 1 ps | `benches/dr2.sp` (ring, mux, divider, tt), in `make test` | missed at tt, listed on `signoff/pending` (no missed injection; injected cycle off by 11.1 ps at 3.2 GHz and 2.7 ps at 4.8 GHz with ref late; with ref early the ring stalls a reference period; doc/notes/14-dr2-injection.md); other corners open |
| DR-3 lock detector blind to a fast ring, threshold moving with code | trip at \|e\| = T/4 +-15 % on both sides at k = 0, 31, 62 | `benches/dr3.sp` (lock detector, replica cells and bank, tt), in `make test` | met at tt (trips at 0.967 to 1.011 of T_out/4, both sides, k = 0, 31, 62, driven by the detector); other corners open |
| DR-4 code step at the major carry | every step, carry included, <= 0.8 % of T_out under mismatch; one forced step while locked | line bench prints `step_max_pct`, `step_carry_pct` (nominal only); forced-step loop run not built | open: nominal steps at most 0.74 % (ss -40 C), carry 0.57 %, all six corner-temperatures; mismatch and the forced-step loop run not built |
| DR-5 calibration only at mid-window; no-fit vs range | window check after the search; no-fit references raise `cal_fail` | window check in the loop bench's stand-in search (`cal_window_ok`); model cases not built | open: model and logic (later issue) |
| DR-6 dead control voltage, fallback-only drift | at vc = 0 the ring runs and the pump current is not zero; relock cases (a), (b), (e) in the model | `benches/dr6.sp` (converter, ring, pump, tt), in `make test`; model cases not built | converter deck met at tt (ring 0.68 GHz, pump up current 140 uA at vc = 0: the pump's trim amplifier rails there); model cases open |
| DR-7 duty under mismatch | duty bench at calibration's code and vc, with gm/I of the starving devices | not built (duty bench, later issue) | open |
| DR-8 bandwidth derivation | model prints g, T_fix/T and bandwidth per code and lock point | not built (model, later issue); T_fix/T at tt measured in this issue's closing note | open |
| DR-9 CI time | each bench's measured minutes in the closing note | closing notes | measured (CI runs of commits cdb1e3a and 8b95336, all benches at once on 8 cores): line bench about 36 minutes a corner-temperature (189 points), loop bench about 41 minutes a corner, DR-2 deck about 35 minutes, a whole `.ci/run` 41 minutes. The architecture's 25 minutes a loop corner is not met; the line bench with 20 mismatch seeds would not fit 60 minutes: open, for the specification's owner |
| R2-1 end codes close from vm outside capture | at k = 0 (or 62) too slow (fast) at vm, close from vh (vl); no restart on lock_err during a bounded acquisition | rule in `rtl/README.md`; the logic is not built | open: logic (later issue) |
| R2-2 tc sampled as it toggles | the logic samples tc for the ring-stopped check on the falling edge of ref | rule in `rtl/README.md`; the loop bench prints `tc_lag_ps`, where tc toggles against ref's rise in lock | open: logic (later issue) |
