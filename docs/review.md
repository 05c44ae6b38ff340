# Review table

The design reviews of the plan and what covers each finding here: the test or run that must show it, and
whether that has run. The findings of the first review (R1-R12) are those of the plan's design review; the
second review's cases (S1-S6) came from a reading of the plan and the specification. Status words: **run**
(the named test or run was executed and its figure is given where it is quoted), **not run** (the part
exists, the test does not yet), **not built** (the part is on signoff/pending).

## First review (R1-R12)

| finding | fix in the design | test or run that covers it | status |
|---|---|---|---|
| R1 odd taps inverted | sflop's qb is the corrected sample of an odd tap (spice/tripler.spice) | bench loop prints the 22 raw and corrected tap bits at lock; a logic-bench line model with alternating polarity | STATUS_R1 |
| R2 range ends outside the window | ranges taken with vctrl inside 0.35..1.35 V only; hold clamps to V_hi | bench bands: vctrl at 333 ps (band 0) and 521 ps (band 7), every corner | STATUS_R2 |
| R3 band rule without margin | each band's range against the step to the next | bench bands prints band<b>_range_over_step; a 3 % supply step after lock | STATUS_R3 |
| R4 pinned loop read as locked | vwin on vctrl; lock needs both | the loop bench's lock needs vctrl inside V_lo..V_hi; vwin and the logic scenario "pinned loop" | STATUS_R4 |
| R5 reference loss froze the flags | refdet resets the controller | logic scenarios "reference stops", "absent at power-up"; a loop run with the reference stopped 2 us | not built |
| R6 unequal tap loads | every tap 0..12 carries the next dcell (a dummy after tap12), one pi input, one tbuf input, one PFD input | spacing run: line + pis + samplers, no mismatch, tt, 600 MHz, e4 and e8 at code 8 | STATUS_R6 |
| R7 bandwidth mapping | exact H(z); I_cp a copy of the starving current (lctl's `is`) | the model prints beta beside bw_mhz; transistor steps at ss and ff | not built |
| R8 duty differs cycle to cycle | duty figure = the worst of the three output cycles | measure/duty.py tests on synthetic edges (tests/test_measure.py); loop runs at 49 and 51 % | STATUS_R8 |
| R9 trim decisions fought | pi 8 on 2 A80 against A04 + A48, then pi 4 | RTL trim on synthetic edges; the spur bench | not built |
| R10 model could not give start_time | the model carries taps, pis and the detector | the model's codes against the transistor loop's | not built |
| R11 loop bench too long for CI | trim off, lock = the check 8 times in a row, <= 5 us simulated | wall time of each bench in the datasheet | STATUS_R11 |
| R12 cold-start arithmetic, retries | 64-cycle acquire; retry lowers the upper bound | model runs at 160 MHz with and without a retry; logic scenario at band 0 | not built |

## Second review (S1-S6)

CASES_SECOND_REVIEW
