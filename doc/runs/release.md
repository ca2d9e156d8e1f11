# Release attempt

`signoff run CONFIG --release` was run once on each configuration in this tree, on commit e3794ea
(the commit of the clean-clone CI run; the commits after it change only documents
and plot scripts). With --release the lock is compared with the shared limits, and only a row whose
`out_of_reach` names three recorded attempts may stand unmet.

| Configuration | Verdict | What stood in the way |
|---|---|---|
| signoff/ringclock_core.toml | SIGNOFF PASS | nothing: lock, drc, lvs, pex, spec and the layout fault passed |
| signoff/ringclock_range.toml | SIGNOFF OPEN | range_off_load, 184.7 fF at slow against 130, out of reach with three attempts |
| signoff/ringclock.toml | SIGNOFF FAIL | enable_pulses (900% at slow), enable_valleys (39.5% at typical) and buf_swing_slow (82.9% at ss, 85 C, 1.08 V), which have recorded attempts but no out_of_reach; stage_gdiff_slow (5.80 mS against 7) is out of reach with three attempts |

In signoff/ringclock.toml the lock (2 of 2), the spec rows other than those four (54 of 58) and the planted
faults (3 of 3: sense_downstream, range_size, range_size_model) passed. No release is cut while the three rows
of the tap buffer stand open.
