The figures of this datasheet are those of the ring core's first revision, from its sign-off runs at revision c829c3a, except the lock_time and power rows, which come from the CI run of the second revision at commit 708ad40. `make datasheet` (analysis/datasheet.py) wrote the rest from the sign-off runs in build/signoff/realock and build/signoff/ringcore, at revision c829c3a.

# realock datasheet

realock is an injection-locked clock multiplier for the PHY of a wide stacked-memory interface, on SKY130. It takes a 100 MHz reference and delivers four quadrature phases at 600, 700 or 800 MHz (N = 6, 7 or 8) from one 1.8 V supply. A ring oscillator is locked first by a charge-pump PLL, then realigned by an injection pulse at every reference edge while a bang-bang detector keeps its free-running frequency on target. The PLL is also the fallback mode.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| vdd_bias | supply | vdd_bias | Bias generator |
| vdd_refbuf | supply | vdd_refbuf | Reference buffer |
| vdd_pulsegen | supply | vdd_pulsegen | Injection pulse generator and samp timing |
| vdd_pfd | supply | vdd_pfd | Phase-frequency detector |
| vdd_cp | supply | vdd_cp | Charge pump |
| vdd_lpf | supply | vdd_lpf | Loop filter preset switches |
| vdd_vtoi | supply | vdd_vtoi | Voltage-to-current converter |
| vdd_ring | supply | vdd_ring | Ring oscillator core |
| vdd_divider | supply | vdd_divider | Feedback divider |
| vdd_bbpd | supply | vdd_bbpd | Both samplers |
| vdd_outbuf | supply | vdd_outbuf | Four output buffers |
| vdd_logic | supply | vdd_logic | Control logic and its output buffers |
| vss | ground | vss | Common ground of every block |
| en | input | vdd_bias | Bias enable, active high (low switches every reference current off) |
| ref_in | input | vdd_refbuf | Reference clock input |
| rst_n | input | vdd_logic | Asynchronous reset of the logic, active low |
| wr_en | input | vdd_logic | Register write enable, sampled on the rising reference edge |
| addr0 to addr3 | input | vdd_logic | Register address |
| wdata0 to wdata7 | input | vdd_logic | Register write data |
| ph0 | output | vdd_outbuf | Output phase 0, drives the clock spine |
| ph90 | output | vdd_outbuf | Output phase 90 |
| ph180 | output | vdd_outbuf | Output phase 180 |
| ph270 | output | vdd_outbuf | Output phase 270 |
| lock | output | vdd_logic | Lock indicator, high in LOCKED and PLL_LOCKED |

Every supply pin takes the one supply, 1.8 V at tt. The logic's read data bus (rdata) is not a pin of the top netlist.

## States

The state is read in the STATE register.

| State | Code | Lock output |
|---|---|---|
| IDLE | 0 | low |
| RESET | 1 | low |
| BIAS_WAIT | 2 | low |
| BAND_SEARCH | 3 | low |
| PLL_ACQ | 4 | low |
| INJ_ON | 5 | low |
| LOCKED | 6 | high |
| PLL_LOCKED | 7 | high |
| CAL_FAIL | 8 | low |
| SAMP_CAL | 9 | low |

## Registers

A register is written when wr_en is high at the rising reference edge.

| Address | Name | Bits | Reset |
|---|---|---|---|
| 0x0 | CTRL | [0] enable, [2:1] mode (0 automatic, 1 PLL only, 2 injection only), [3] band override, [6:4] override band | 0x00 |
| 0x1 | NSEL | [1:0] divide ratio: 0 for N = 6, 1 for N = 7, 2 or 3 for N = 8 | 0x02 |
| 0x2, 0x3, 0x4 | TRIM6, TRIM7, TRIM8 | [2:0] pulse width code for N = 6, 7, 8 | 0x04 |
| 0x5 | SAMP_TRIM | [4:0] samp_trim code, [5] use this code instead of the calibrated one | 0x10 |
| 0x8 | STATE | [3:0] state (read only) | |
| 0x9 | STATUS | [2:0] band, [3] lock, [4] cal_fail, [5] PLL mode (read only) | |
| 0xA | LOSS | losses of lock, saturating (read only) | |
| 0xB | SAMP_STATUS | [4:0] calibrated samp_trim, [5] samp_cal_fail (read only) | |

## Specification

Corners are tt (1.8 V, 27 C), ss (1.71 V, 125 C, resistors and capacitors high), ff (1.89 V, -40 C, resistors and capacitors low).

| Run | Configuration | Verdict | Written | Revision at generation |
|---|---|---|---|---|
| build/signoff/realock | signoff/realock.toml | SIGNOFF OPEN | 2026-12-21 23:39 UTC | c829c3a |
| build/signoff/ringcore | signoff/ringcore.toml | SIGNOFF PASS | 2026-12-21 23:40 UTC | c829c3a |

The Written column is the time of each run's report.json. The revision is that of the sources when this file was generated, and every input that a run's report.json lists by its hash was found unchanged.

| Row | Limit | tt | ss | ff | Worst | Margin | Source | Run | Status |
|---|---|---|---|---|---|---|---|---|---|
| Bias start-up after the supply, 1 us ramp, schematic (bias_start_slow_ramp) | at most 1 us | 0.005305 | 0.007057 | 0 | 0.007057 us at ss | +0.9929 us | transistors, bias block schematic alone | build/signoff/realock | met |
| Bias start-up after the supply, 10 ns ramp, schematic (bias_start_fast_ramp) | at most 1 us | 0.139 | 0.1621 | 0.1111 | 0.162 us at ss | +0.8379 us | transistors, bias block schematic alone | build/signoff/realock | met |
| Lowest frequency reached by any band, transistors (range_low) | at most 600 MHz | 261.1 | 208.2 | 335.8 | 335.8 MHz at ff | +264.2 MHz | transistors, ringcore extracted, other blocks schematic | build/signoff/realock | met |
| Highest frequency reached by any band, transistors (range_high) | at least 800 MHz | 1169 | 909.1 | 1488 | 909.1 MHz at ss | +109.1 MHz | transistors, ringcore extracted, other blocks schematic | build/signoff/realock | met |
| Smallest overlap of adjacent bands, transistors (band_overlap) | at least 5 % | 64.62 | 48.18 | 80.53 | 48.18 % at ss | +43.18 % | transistors, ringcore extracted, other blocks schematic | build/signoff/realock | met |
| Injection-mode random jitter, 10 kHz to 50 MHz, model estimate (rj_ilcm) | at most 9 ps | 3.478 | not required | not required | 3.478 ps at tt | +5.522 ps | model estimate from simulated sensitivities and device noise | build/signoff/realock | met |
| Injection-mode random jitter, stretch, model estimate (rj_ilcm_stretch) | at most 7 ps | 3.478 | not required | not required | 3.478 ps at tt | +3.522 ps | model estimate from simulated sensitivities and device noise | build/signoff/realock | stretch, met |
| PLL-mode random jitter, 10 kHz to 50 MHz, model estimate (rj_pll) | at most 30 ps | 24.44 | not required | not required | 24.44 ps at tt | +5.557 ps | model estimate from simulated sensitivities and device noise | build/signoff/realock | met |
| Injection-mode reference spur, transistors (spur) | at most -30 dBc | -33.64 | -41.13 | -33.47 | -33.47 dBc at ff | +3.47 dBc | transistors, ringcore extracted, other blocks schematic | build/signoff/realock | met |
| Quadrature spacing error, 3 sigma of mismatch, injection on, 800 MHz, ring bench (quadrature) | at most 4 deg | 22.4 (3sigma of 20 samples) | 20.7 (3sigma of 20 samples) | 22.41 (3sigma of 20 samples) | 22.41 deg at ff, 3sigma of 20 samples | -18.41 deg | transistors, ringcore extracted, other blocks schematic | build/signoff/realock | unmet |
| PLL-mode closed-loop -3 dB bandwidth, every N, model (pll_bandwidth) | at least 1, at most 4 MHz | 1.751 to 1.861 | 1.232 to 1.653 | 1.944 to 2.099 | 1.232 MHz at ss | +0.2316 MHz | model: linear loop on the block figures | build/signoff/realock | met |
| PLL-mode phase margin, every N, model (pll_phase_margin) | at least 50 deg | 64.96 to 65.13 | 64.71 to 65.27 | 63.88 to 64.4 | 63.88 deg at ff | +13.88 deg | model: linear loop on the block figures | build/signoff/realock | met |
| Reset to injection lock, every N, model (lock_time) | at most 20 us | 15.01 | 15.01 to 17.1 | 15.01 to 15.82 | 17.1 us at ss | +2.9 us | model (second revision) | CI run of 708ad40 | met |
| Power, injection mode, 800 MHz, spine loaded, transistors (power) | at most 6 mW | 4.526 | not required | not required | 4.526 mW at tt | +1.474 mW | transistors, ringcore extracted (second revision), other blocks schematic | CI run of 708ad40 | met |
| Power, stretch, transistors (power_stretch) | at most 4 mW | 4.526 | not required | not required | 4.526 mW at tt | -0.526 mW | transistors, ringcore extracted (second revision), other blocks schematic | CI run of 708ad40 | stretch, missed |
| Closed loop holds lock, transistors, typical corner (lock_typical) | at most 10 ps | 0.459 to 0.622 | not required | not required | 0.622 ps at tt | +9.378 ps | transistors, ringcore extracted, other blocks schematic | build/signoff/realock | met |
| Closed loop holds lock, transistors, every corner (lock) | at most 10 ps | 0.459 to 0.622 | 0.643 to 0.734 | 0.002 to 0.335 | 0.734 ps at ss | +9.266 ps | transistors, ringcore extracted, other blocks schematic | build/signoff/realock | met |
| Ring cycles in a reference period minus N, transistors, every corner (lock_count) | at most 0 | 0 | 0 | 0 | 0 at tt | 0 | transistors, ringcore extracted, other blocks schematic | build/signoff/realock | met |
| First corrections oppose the starting phase error, transistors, every corner (lock_correction) | at least 1 | 1 | 1 | 1 | 1 at tt | 0 | transistors, ringcore extracted, other blocks schematic | build/signoff/realock | met |
| Phase error that the closed-loop runs start from (lock_start_error) | at least 200 ps | 249.3 to 266.9 | 246.4 to 261.1 | 250.2 to 272.9 | 246.4 ps at ss | +46.39 ps | transistors, ringcore extracted, other blocks schematic | build/signoff/realock | met |
| Model against transistors, phase-step response (model_agreement) | at most 20 % | 5.2 | 16.8 | 241.3 | 241.3 % at ff | -221.3 % | model against transistors | build/signoff/realock | unmet |
| Failures of the self-checking logic bench on the model (logic_bench) | at most 0 | 0 | not required | not required | 0 at tt | 0 | RTL on the model | build/signoff/realock | met |
| Cases run by the logic bench (logic_cases) | at least 6 | 66 | not required | not required | 66 at tt | +60 | RTL on the model | build/signoff/realock | met |
| Outputs unknown after reset, Icarus (logic_reset) | at most 0 | 0 | not required | not required | 0 at tt | 0 | RTL in Icarus | build/signoff/realock | met |
| Violations after detailed routing of the logic (flow_routing) | at most 0 | 0 | not required | not required | 0 at tt | 0 | the logic's OpenROAD flow | build/signoff/realock | met |
| Worst setup or hold slack of the logic, slow corner, 5% derate (flow_slack_slow) | at least 0 ns | 0.226 | not required | not required | 0.226 ns at tt | +0.226 ns | the logic's OpenROAD flow | build/signoff/realock | met |
| Worst setup or hold slack of the logic, fast corner, 5% derate (flow_slack_fast) | at least 0 ns | 0.111 | not required | not required | 0.111 ns at tt | +0.111 ns | the logic's OpenROAD flow | build/signoff/realock | met |
| On-chip derate applied in the logic's timing (flow_derate) | at least 5 % | 5 | not required | not required | 5 % at tt | 0 % | the logic's OpenROAD flow | build/signoff/realock | met |
| Estimated area of the analog blocks, reported and never bound (area) | no limit | 4.666e+04 | 4.666e+04 | 4.666e+04 | 4.666e+04 um2 at tt | no limit | estimate from the schematic device areas | build/signoff/realock | stretch, reported |
| Fastest band of the extracted ring core at the largest starving current that vtoi delivers at that corner, loaded as in the loop (core_f_high) | at least 800 MHz | 1176 | 914.9 | 1497 | 914.9 MHz at ss | +114.9 MHz | transistors, ringcore extracted, other blocks schematic | build/signoff/ringcore | met |
| Drawn area of the ring core, reported and never bound (core_area) | no limit | no corner | no corner | no corner | 4310 um2 at the bounding box of ringcore | no limit | drawn layout | build/signoff/ringcore | stretch, reported |

The margin is the distance of the worst figure inside its limit, negative where it lies outside. Random jitter and phase noise are estimates from simulated sensitivities and device noise.

### Unmet rows

- power_stretch: the second revision draws 4.526 mW at tt, 800 MHz, injection mode, spine loaded, all twelve supplies (ring 2.140 mW, output buffers 1.595 mW), against the stretch limit of 4 mW. The 6 mW row holds.

- quadrature: mean + 3 sigma of quad_error_deg over 20 mismatch samples is 22.4 at tt, 20.7 at ss and 22.4 at ff (ring bench on the drawn core in CI) against 4, because the injection switch holds p0 and n0 together at mid-supply for the pulse width and the ph0 and ph180 buffers resolve that plateau by their trip-point mismatch; three attempts are recorded in the failure note on the injected cycle: the bench as built, the narrowest width code (5.7 to 6.4 on 3 to 5 samples) and the buffers on stages 1 and 3 (4.7 to 5.9); the spacings away from the pulse alone give 3.4 to 5.1, so the row also needs less mismatch in the ring and buffers, and moving the buffers changes the plan and must be read first
- model_agreement: step_agreement_pct is 5.2 at tt and 16.8 at ss but 241.3 at ff (loop bench on the drawn core in CI): at ff the first pulse of a 250 ps step removes 0.59 of the distance to the fixed point and the second 0.99, while the model's pulse removes one beta (0.64, fitted over 20 edges) of any error, so at the third edge the model still carries 39 ps against 11 ps; three attempts are recorded in the failure note on the model's beta

## Plots

![Tuning curves of every band at tt, ss and ff (the plot names its runs and netlist)](tuning.png)

![Lock transient at tt, loop bench in CI, extracted ring core](lock_transient.png)

![Phase noise, an estimate from simulated sensitivities and device noise](phase_noise.png)

![Ring core layout from build/ringcore.gds](ringcore_layout.png)
