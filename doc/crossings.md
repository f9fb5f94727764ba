# Crossings of the specification's ranges on the extracted array

The five corners of the locked limits pair slow process with 0.9 V and fast process with 1.32 V. `make
crossings` runs readwrite (the farthest word written and read back in both polarities) on the extracted
array at the two crossings they leave out. It runs outside CI; its results, failures too, are recorded here.

Runs of 2026-12-23 on the extracted array (commit 08e8e6b: the array with its third tap column, and
readwrite's second read after an idle cycle), pins through 7 kOhm with 1 ns edges, wire loads in certa_core:

| Crossing | Command | Wrong bits | Access | WL/precharge gap | Split at sae |
|---|---|---|---|---|---|
| ss, 1.32 V, 0 C | `signoff sim signoff/certa.toml readwrite --corner slow --at vdd=1.32` | 0 | 2.625 ns | 0.557 ns | 1281.1 mV |
| ff, 0.9 V, 70 C | `signoff sim signoff/certa.toml readwrite --corner fast --at vdd=0.9` | 0 | 3.786 ns | 0.822 ns | 867.0 mV |

The earlier runs of this page (before the third tap column and the idle cycle) gave 2.326 and 3.390 ns of
access, gaps of 0.558 and 0.824 ns and splits of 913.6 and 629.0 mV.

Every row that readwrite feeds holds at both crossings: `function_far` (0 wrong bits), `read_access`
(at most 40 ns) and `wl_precharge_gap` (at least 0.2 ns).

A failure met at the crossings, recorded: with the six-stage precharge delay of the first cut, the same
runs gave gaps of 0.291 ns (ss, 1.32 V, 0 C) and 0.428 ns (ff, 0.9 V, 70 C), both met, while the clean-clone
sign-off run missed the row at the slow corner of the limits (0.091 ns; Design failures, certa_timing).
The figures above are from the eight-stage delay.
