# Crossings of the specification's ranges on the extracted array

The five corners of the locked limits pair slow process with 0.9 V and fast process with 1.32 V. `make
crossings` runs readwrite (the farthest word written and read back in both polarities) on the extracted
array at the two crossings they leave out. It runs outside CI; its results, failures too, are recorded here.

Run on 2026-12-23 from the tree of this change (extracted array, pins through 7 kOhm with 1 ns edges, wire
loads in certa_core):

| Crossing | Command | Wrong bits | Access | WL/precharge gap | Split at sae |
|---|---|---|---|---|---|
| ss, 1.32 V, 0 C | `signoff sim signoff/certa.toml readwrite --corner slow --at vdd=1.32` | 0 | 2.325 ns | 0.291 ns | 913.6 mV |
| ff, 0.9 V, 70 C | `signoff sim signoff/certa.toml readwrite --corner fast --at vdd=0.9` | 0 | 3.389 ns | 0.428 ns | 629.0 mV |

Every row that readwrite feeds holds at both crossings: `function_far` (0 wrong bits), `read_access`
(at most 40 ns) and `wl_precharge_gap` (at least 0.2 ns). The closest is the WL/precharge gap at ss,
1.32 V, 0 C: 0.291 ns, against 0.364 ns at the fast corner of the limits.
