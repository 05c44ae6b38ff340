# Review table

The design reviews of the plan and what covers each finding here: the test or run that must show it, and
whether that has run. The findings of the first review (R1-R12) are those of the plan's design review; the
second review's cases (S1-S6) came from a reading of the plan and the specification. Status words: **run**
(the named test or run was executed and its figure is given where it is quoted), **not run** (the part
exists, the test does not yet), **not built** (the part is on signoff/pending).

## First review (R1-R12)

| finding | fix in the design | test or run that covers it | status |
|---|---|---|---|
| R1 odd taps inverted | sflop's qb is the corrected sample of an odd tap (spice/tripler.spice) | bench loop prints the 22 raw and corrected tap bits at lock; a logic-bench line model with alternating polarity | run: bench loop, run D (clean-clone `.ci/run` of commit 2e8781d, 2026-12-20): tt, 49 and 51 %: raw 10101101010, corrected 00000111111 on tap0 rising; ss, 51 %: raw 10101001010, corrected 00000011111. The logic-bench line model is not built |
| R2 range ends outside the window | ranges taken with vctrl inside 0.35..1.35 V only; hold clamps to V_hi | bench bands: vctrl at 333 ps (band 0) and 521 ps (band 7), every corner | run: bench bands, run D (clean-clone `.ci/run` of commit 2e8781d, 2026-12-20): every range taken inside 0.35..1.35 V; at ss band 0 spans 175-317 ps, all of it faster than 333 ps (so vctrl_333ps_band0 prints the sentinel -1), and 333 ps is reached inside the window by the bands above; band 7 gives 521 ps at vctrl 0.528 V (tt), 0.534 V (ss) and 0.472 V (ff), inside the window |
| R3 band rule without margin | each band's range against the step to the next | bench bands prints band<b>_range_over_step; a 3 % supply step after lock | run in part: bench bands, run D (clean-clone `.ci/run` of commit 2e8781d, 2026-12-20): band<b>_range_over_step at least 1.62 (ss, band 0) and 1.70 at the largest binary step (ss, band 3); the 3 % supply step after lock is not run |
| R4 pinned loop read as locked | vwin on vctrl; lock needs both | the loop bench's lock needs vctrl inside V_lo..V_hi; vwin and the logic scenario "pinned loop" | run in part: the loop bench counts a pass only with vctrl inside V_lo..V_hi (run D (clean-clone `.ci/run` of commit 2e8781d, 2026-12-20)); vwin and the logic scenario are not built |
| R5 reference loss froze the flags | refdet resets the controller | logic scenarios "reference stops", "absent at power-up"; a loop run with the reference stopped 2 us | not built |
| R6 unequal tap loads | every tap 0..12 carries the next dcell (a dummy after tap12), one pi input, one tbuf input, one PFD input | spacing run: line + pis + samplers, no mismatch, tt, 600 MHz, e4 and e8 at code 8 | run: bench spacing (`signoff sim signoff/tripler.toml spacing --corner tt`, 2026-12-20, the bench as committed in 1249a33): band 3: e4 -7.23, e8 -5.23 ps at the pis, -0.72 and -3.02 ps at the taps; band 7: -6.76, -4.44 ps at the pis, 0.45 and -1.44 ps at the taps; band 0 cannot hold 417 ps at tt. Target <= 10 ps: met |
| R7 bandwidth mapping | exact H(z); I_cp a copy of the starving current (lctl's `is`) | the model prints beta beside bw_mhz; transistor steps at ss and ff | not built |
| R8 duty differs cycle to cycle | duty figure = the worst of the three output cycles | measure/duty.py tests on synthetic edges (tests/test_measure.py); loop runs at 49 and 51 % | run: tests/test_measure.py (84 passed); bench loop at 49 and 51 % reference duty, run D (clean-clone `.ci/run` of commit 2e8781d, 2026-12-20) |
| R9 trim decisions fought | pi 8 on 2 A80 against A04 + A48, then pi 4 | RTL trim on synthetic edges; the spur bench | not built |
| R10 model could not give start_time | the model carries taps, pis and the detector | the model's codes against the transistor loop's | not built |
| R11 loop bench too long for CI | trim off, lock = the check 8 times in a row, <= 5 us simulated (0.41 us here: three 20 ns band trials and a 0.35 us lock run) | wall time of each bench in the datasheet | run: README, Results, run D (clean-clone `.ci/run` of commit 2e8781d, 2026-12-20): loop 12 min (tt), 8.5-9 min (ss), 30 min (ff); bands 8-26.5 min; pump 8.5-9 min; the whole CI 39 min from clone to verdict (run E, commit 2f3ed1f: 41 min, SIGNOFF OPEN) |
| R12 cold-start arithmetic, retries | 64-cycle acquire; retry lowers the upper bound | model runs at 160 MHz with and without a retry; logic scenario at band 0 | not built |

## Second review (S1-S6)

| case | what held for the plan | what here | status |
|---|---|---|---|
| S1 model_step passes with no loop response | Locked, a reference step reaches tap12 one period later, so the line delay moves by only beta x the step and decays; the rest of the output's response is the step passing through. A model with beta = 0 would differ by at most about 18 % of the step and pass a 20 % row, and the bandwidth row takes beta from that model. | Rule for the model (pending, key model_step_on_line_delay): compare the tap0-to-tap12 delay change of model and transistors, and divide the largest gap by the transistor loop's peak delay change, not by the step. | not built |
| S2 the long-end trial rejects good bands | Tap 11 reads low only while 11/12 D lies between T and 1.5 T, so D(V_lo) above about 1.64 T fails the trial though the band can lock. | Rule for the logic (pending, key long_end_trial_rule): the trial passes when some corrected tap reads high and a later tap reads low. | not built |
| S3 the tbuf delay shifts the band-search threshold | With the samplers clocked through tbuf and fed directly, a tbuf delay of 200 ps moved the search threshold from 0.874 T to 0.96 T at 250 MHz, leaving 4 % of room. | Every tap 1..11 reaches its samplers through a tbuf equal to tap0's (spice/tripler.spice), so clock and data delays cancel. The loop bench prints tbuf_skew_ps, the in-place clock-against-data tbuf skew at lock, bounded by a goal of 40 ps in the sign-off configuration, which signoff leaves open (its goals read only the rows' figures; a 'tool:' row on signoff/pending) and which `make test` checks on every loop run of the sign-off. | fixed; run: bench loop, run D (clean-clone `.ci/run` of commit 2e8781d, 2026-12-20): tbuf_skew_ps 20.5-22.8 (tt), 27.9-28.3 (ss), 21.6-22.1 (ff) |
| S4 chopped one-bit decisions keep the offset | With 20 mV of comparator offset the normal and swapped decisions contradict each other within +-14 ps of the right spacing, so a chopped pair gives no sign; up to 21 ps of spur error. | Rule for spdet and the trim logic (pending, key trim_chop_rule): a separate search in each chop state, the midpoint of the two codes; the spur bench gives the RTL search the raw comparator offset in both states. | not built |
| S5 moving pi 0 undoes the pi 8 trim | After pi 4 ends at a limit and pi 0 moves, repeating only the pi 4 search leaves t8 - t0 off by the pi 0 move (-28.8 dBc in the case). | Rule for the trim logic (pending, key trim_pi0_rule): after any move of pi 0, repeat the pi 8 search and then the pi 4 search; a minimum pi range as well as a maximum step; time budgeted. | not built |
| S6 nothing drives vctrl to V_lo or back | hold clamps only to V_hi, so the long-end trial had no way to V_lo, and acquisition could start from D > T. | cp has an input hlo that clamps vctrl to V_lo (0.347 V at tt, pump helper's design runs); the sequence (clamp to V_hi, wait, then release and enable) belongs to the logic (pending, key acquire_from_v_hi_rule). | fixed in cp; sequence not built |

