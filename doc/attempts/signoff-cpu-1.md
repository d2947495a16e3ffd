# Sign-off CPU budget, attempt 1

The whole `signoff run`, faults included, must take at most 200 CPU-minutes, and no bench more than 20 at one corner.

## Change

The calibration logic was made smaller (4490 to 3294 cells after synthesis), with ripple-carry adders, ABC's buffers left to the flow's repair and detailed routing on the stored pin access, so that bench flow routes less. The planted interp fault was aimed at a row that reruns one interp run in place of two. doc/flow.md (Results) gives each flow change with its runs.

## Result

| Run | Whole run | spec | faults | bench flow |
|---|---|---|---|---|
| CI run of fbaff46, before | 241.0 | | | 25.4 |
| CI run of 598a0b2, after, with one flow run of another checkout beside it for 17 minutes | 268.3 | 249.7 | 18.6 | 19.8 |
| CI run of 69998c0, after, nothing else on the machine | 302.7 | 285.2 | 17.5 | 23.7 |

Bench flow took about 30% less CPU than before in runs made side by side. The monitor rows added in the same landing cost 17.4 CPU-minutes, and the same unchanged decks ran up to half again slower in the run of 69998c0 than in that of 10e8c79 (bench loop's main run 913 s against 579 s for the same 17310 time points), so the whole run grew. The budget was missed, and bench flow went over 20 in the run of 69998c0.
