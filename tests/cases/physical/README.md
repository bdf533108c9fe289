# Recorded non-physical sample

`sample_55.csv` is mismatch sample 55 of the ramp bench at sf and 0 C on the extracted layout of commit 24e985a. It was run in a worktree of that commit after `make build` and `signoff extract signoff/por.toml por`, with `signoff sim signoff/por.toml ramp --corner sf --at temp=0 --samples 55`. Without `--seed`, signoff gives sample n the seed n, so the run in the folder `sf_temp_0.0_sample_55` has `.option seed=55`. Its `run.sp` was then run again by ngspice with a `wrdata` line after `tran`, and the trace from 805 us to 2 ms was thinned to 90 points that stay within 0.5 mV (vdd and ve), 2 uA (supply) and 5 mV (por_n) of the full trace.

| Column | Unit | Content |
| --- | --- | --- |
| time | s | simulation time |
| vdd | V | v(vdd) |
| ve | V | v(xdut.ve), the switched supply |
| supply | A | -i(vvdd), the current drawn from vdd |
| por_n | V | v(por_n) |

The latch sets at 805.535 us and ve jumps from 2.65 V to 4.6 V, 17 ns before por_n passes vdd/2 at 805.552 us. The sample then settles with ve at 4.81 V and 3.94 mA flowing back into the supply. Run again from the same `run.sp` with reltol 1e-3 or 1e-5, or with trapezoidal integration, the sample reads i_steady = 0.17 nA and a trip within 1.3 mV of this one, so ngspice fell into a false solution here. The project attributes it to the kit's res_xhigh_po model, which this record does not show.

| Figure | Run at 24e985a | Same run, ramp.sp with ve_excess | Played by por_sample_55.spice |
| --- | --- | --- | --- |
| trip_rise | 2.658322 V | 2.658322 V | 2.658322 V |
| i_steady | -3.938406 mA | -3.938406 mA | -3.93843 mA |
| ve_excess | | 1.579948 V | 1.579696 V |
| i_after | | -3.948036 mA | -3.948013 mA |
| physical | | 0 | 0 |

`por_sample_55.spice` plays the record through PWL sources for ve, the supply current and por_n. Each starts from 0 at 0 s, so por_n is released at the recorded time when the ramp bench drives the same supply.
