# Known misses

These cases fail and stay in the suites. Catch2 runs them with the tag [!mayfail], so they are reported on every run without failing CI.

| test | suite | what is missed |
|---|---|---|
| M1.e over a run split by a side branch | core_tests | The own check measures a wide-line run between single rectangles of the merged shapes. A thin line with a side branch is cut into shorter rectangles, so a run of more than 1 um at less than M1.e goes unseen. The kit's DRC deck still finds it in the layouts that signoff's drc check judges, which are the cells at nf = 1. |
