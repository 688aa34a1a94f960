# Known misses

These cases fail and stay in the suites. Catch2 runs them with the tag [!mayfail] and pytest with the mark xfail, so they are reported on every run without failing CI.

| test | suite | what is missed |
|---|---|---|
| M1.e over a run split by a side branch | core_tests | The own check measures a wide-line run between single rectangles of the merged shapes. A thin line with a side branch is cut into shorter rectangles, so a run of more than 1 um at less than M1.e goes unseen. The kit's DRC deck still finds it in the layouts that signoff's drc check judges, which are the cells at nf = 1. |
| test_an_edited_DFFR_X1_is_refused_on_one_line_and_nothing_written, cases DFFR_X1_nul_after_ends and DFFR_X1_nul_before_device | tests/python/test_declared_cell.py, marked xfail | The core's embedding reads each cell's CDL and description with CMake's file(READ), which ends the text at the first NUL. A NUL after .ENDS leaves a valid text and DFFR_X1 is drawn, and a NUL before a device line gives "has no .ENDS". The reader refuses the NUL with its line when it gets the whole text, as the ctest "a NUL byte in DFFR_X1's CDL is refused naming its line" shows. |
