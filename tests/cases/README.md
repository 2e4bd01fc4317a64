# Test cases

## 1. Contents

The wave files in this folder are inputs for the wave reader tests in
`tests/measure.test`. They use the ngspice `wrdata` layout, with a time and
a value column for each vector, and hold a differential pair of a 20 MHz
sine (0.9 V common mode, 0.5 V amplitude, 1 ns steps). The layout has no
room for comments, so the files carry no header.

Every wave file is written by `make_cases.tcl`. The table below lists the cases
and the result the reader must give.

| File             | Content                                   | Expected result                 |
|------------------|-------------------------------------------|---------------------------------|
| `repeated.txt`   | 9 rows, time point at 3 ns written twice  | read, both vectors              |
| `truncated.txt`  | 150 rows, three rising edges              | read, period fails as truncated |
| `empty.txt`      | no bytes                                  | empty file                      |
| `short.txt`      | 2 rows                                    | too few rows                    |
| `garbled.txt`    | letter inside a value on line 5           | not a number, line 5            |
| `nan.txt`        | `nan` as the last value on line 6         | not a number, line 6            |
| `cut.txt`        | last line stops in its third column       | column count, line 8            |
| `decreasing.txt` | lines 5 and 6 swapped                     | time decreases, line 6          |

`values.csv` is written by hand for `tests/readme_table.test`. It is a
values table in the layout that `signoff sim` and `signoff run` leave in
spec/values.csv, with a few rows of frisk_ring, mismatch samples at tt and
several values at some corners of beat_calibrated, and the test expects
the worst of each row at each corner in the README's table.

## 2. Regeneration

The wave cases are rebuilt with `tclsh tests/cases/make_cases.tcl`, which writes
into its own folder, or into the folder given as its only argument. Test
`make_cases-1.1` writes them to a scratch folder and fails if any committed
file differs from the generator output, so a change to the generator must be
committed together with the files it writes.
