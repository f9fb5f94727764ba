# Crossings of the specification's ranges on the extracted array

The five corners of the locked limits pair slow process with 0.9 V and fast process with 1.32 V. `make
crossings` runs readwrite (the farthest word written and read back in both polarities) on the extracted
array at the two crossings they leave out. It runs outside CI; its results, failures too, are recorded here.

Runs of 2026-12-23 on the extracted array, pins through 7 kOhm with 1 ns edges, wire loads in certa_core:

| Crossing | Command | Wrong bits | Access | WL/precharge gap | Split at sae |
|---|---|---|---|---|---|
| ss, 1.32 V, 0 C | `signoff sim signoff/certa.toml readwrite --corner slow --at vdd=1.32` | 0 | 2.326 ns | 0.558 ns | 913.6 mV |
| ff, 0.9 V, 70 C | `signoff sim signoff/certa.toml readwrite --corner fast --at vdd=0.9` | 0 | 3.390 ns | 0.824 ns | 629.0 mV |

Every row that readwrite feeds holds at both crossings: `function_far` (0 wrong bits), `read_access`
(at most 40 ns) and `wl_precharge_gap` (at least 0.2 ns).

A failure met at the crossings, recorded: with the six-stage precharge delay of the first cut, the same
runs gave gaps of 0.291 ns (ss, 1.32 V, 0 C) and 0.428 ns (ff, 0.9 V, 70 C), both met, while the clean-clone
sign-off run missed the row at the slow corner of the limits (0.091 ns; Design failures, certa_timing).
The figures above are from the eight-stage delay.
