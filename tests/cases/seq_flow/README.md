# Sequencer flow reports

Reports of the tools that `benches.seq_flow` reads, kept for its tests.

| File | Made by |
|---|---|
| timing_slow.log | openroad on the routed selftest_seq at the slow corner, the bench's own timing script (`analysis/slow.log` of its work folder) |
| layout.log | openroad on the same routed block, the bench's layout script (`analysis/layout.log`) |
| drc_shorts.rpt | `drt::check_drc` on that block with two obstructions added across its Metal2 and Metal3 wires, first three violations |
