# Recorded runs

Two project rows add whole-circuit runs of their own, one rank run and two step runs, and are kept out of CI for run time. `make records` runs them through extra/records.toml at tt on the extracted core, and this note keeps each result, misses included. The decks and post scripts are those of CI.

| Row | Limit | Result | Verdict |
|---|---|---|---|
| step_edge_delay_sweep, output midpoint after the launching edge (ns) | 0 to 1.5 at logic delays of 0.05 ns and 4 ns | 0.6144 and 0.6144 | met |
| rank_tie_without_sink, two equal cells come out as a tie | tied = 1 | tied = 0, decisions (0, 1) | missed |

Both come from one run of `make records` on this version (1,299 s of wall time for the three runs on three jobs). The step runs read settle_ns 1.429 ns and 1.432 ns, as the CI run at the bench's own delay of 0.3 ns.

## The tie that was not

With the sink removed, cells 5 and 9 differ by 0.00001% on the cal lines (sink_diff_pct = 9.6e-6), and yet the comparator gave 0 with cell 5 on calA and 1 with cell 9 on calA, which ranks cell 9 above cell 5 in both orders. An offset of the comparator or of the cal lines cannot do that, since it would give the same decision twice. The decisions follow the cells, so the two lines saw a difference that moved with the swap and that the static cal-line levels do not show.

The first version, on the schematic with symmetric estimated wiring and chgtol at its default, tied (1, 1). This run differs in two ways: the extracted core loads cala and calb unequally (79.1 fF and 71.1 fF of wiring, and 1.43 fF against 0.15 fF of coupling to vbc), and rank now runs with chgtol 1e-12. Without mismatch the dead zone is close to zero, so the tie rests on the two lines being equal to a few microvolts at the decision, and either difference can decide it. TIE_DIAGNOSIS

The rank row itself, with the sink's 0.5%, is met at every corner in CI.
