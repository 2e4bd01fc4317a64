# Ring noise estimate

The ring's frequency noise sets the finest sensor change that one beat count can resolve. ngspice has no periodic noise analysis, and its devices make no noise in a transient, so the figures below are an estimate and not a simulation of the oscillating ring. The rms output noise of the sense stage is taken from .noise of its schematic fixture, linearised at its bias point, and is turned into timing jitter by the slope of the sense stage's differential output at its zero crossings, read from a transient of the extracted ring.

## 1. Method

The sense stage fixture is that of the gain bench: the stage at the ring's bias point, loaded by the sensor at 2.5 kOhm a leg, its trim arrays at code 32 and the next stage with its own load. .noise integrates the differential output noise v(gop,gon) from 1 kHz to 10 GHz against the stage's input source, and an AC run gives the stage's small-signal gain at 1 kHz. The ring's transient runs at code 32 with the sensor at 2.5 kOhm, as in the sensitivity bench, for 2.5 us at a 200 ps step, and is read after 1.5 us. The frequency f0 (period T) is the mean over 12 cycles, and the slope is the mean magnitude of dv/dt over every zero crossing of v(sense_p)-v(sense_n) in that window.

The table below gives the estimate's figures.

| Figure | Estimate |
|---|---|
| jitter per crossing | sigma_t = v_rms / slope |
| period jitter | sigma_T = sqrt(6) sigma_t |
| jitter constant | kappa = sigma_T / sqrt(T) |
| phase noise at 1 MHz | L = 10 log10(f0^3 sigma_T^2 / (1 MHz)^2) dBc/Hz |
| sensor resolution, 1 ms beat count | sigma_R/R = kappa / (S sqrt(1 ms)) |

The estimate rests on these assumptions:

- The ring has six zero crossings a period (three stages, two edges each), and every one of them carries the sense stage's rms noise and slope. Their errors are taken as uncorrelated, so they add as squares over a period.
- The stage's noise is that of its bias point. The noise of a stage while it switches, and any noise folded from harmonics of f0, are not modelled.
- The noise is taken as white, so kappa and L follow from sigma_T alone. Flicker noise below about 100 kHz is integrated with the rest.
- S is 0.29 at every corner, the fractional sensitivity that the sign-off run measured at tt.
- The resolution covers the ring's noise alone. The quantization of the beat count and the jitter of the 20 MHz reference are not included.

ngspice 45 has no .noise under KLU, so the deck selects the Sparse solver. The fixture's sensor legs are ideal resistors, which make thermal noise in .noise. The kit's poly resistors make noise there as well, and those of the next stage's load are printed as a share of the output (noise_poly_nv). Every MOS of the cells and of the extracted core carries its junction areas. The ring is disabled during .noise, because its operating point does not converge with the ring enabled.

## 2. Runs

The bench noise of records/frisk_ring.toml runs the deck benches/noise.sp and the post script tools/noise_estimate.tcl, which prints the estimate. The fixture is the schematic, and the ring simulates the drawn core as extracted with its fingers merged, with the bias, the trim arrays and the limiter as schematics and no mismatch. `make -j2 noise` made the three runs from commit 8b04f61, each through `signoff sim records/frisk_ring.toml noise --corner CORNER --samples 0`.

## 3. Results

The table below gives the figures of each corner.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| output noise v_rms, 1 kHz to 10 GHz (noise_uv) | 182.58 uV | 145.41 uV | 237.27 uV |
| share of the input pair (noise_pair_uv) | 137.92 uV | 104.02 uV | 186.17 uV |
| share of the sensor legs (noise_sensor_uv) | 62.943 uV | 53.213 uV | 75.237 uV |
| share of the next stage's poly load (noise_poly_nv) | 293.56 nV | 206.69 nV | 425.96 nV |
| stage gain at 1 kHz (stage_gain) | 3.1712 | 2.9152 | 3.5278 |
| ring frequency f0 (f0_mhz) | 19.706 MHz | 16.563 MHz | 23.837 MHz |
| slope at the zero crossing (slope_v_per_ns) | 21.365 mV/ns | 14.451 mV/ns | 35.395 mV/ns |
| spread of the slope over the crossings (slope_spread_pct) | 0.62 % | 0.21 % | 0.80 % |
| jitter per crossing sigma_t (sigma_t_fs) | 8.546 ps | 10.062 ps | 6.704 ps |
| period jitter sigma_T (sigma_period_fs) | 20.934 ps | 24.646 ps | 16.420 ps |
| kappa (kappa_sqrt_s) | 9.293e-8 s^0.5 | 1.003e-7 s^0.5 | 8.017e-8 s^0.5 |
| L at 1 MHz (phase_noise_1mhz_dbc_hz) | -114.75 dBc/Hz | -115.59 dBc/Hz | -114.37 dBc/Hz |
| sigma_R/R over 1 ms (resolution_ppm) | 10.13 ppm | 10.94 ppm | 8.74 ppm |

The input pair gives 51 to 62 % of the output noise power and the sensor legs 10 to 13 %. The poly load of the next stage reaches the output only through that stage's gate capacitance, so its share stays under 0.5 uV. The ring's differential swing is close to a sine, with peaks of 0.142 V at ss_cold, 0.179 V at tt and 0.250 V at ff_hot, and its slope at the crossing is within 5 % of a sine's at the same frequency. Because both the swing and the frequency are lowest at ss_cold, that corner has the most jitter per crossing although its stage is the quietest. The estimated resolution over a 1 ms count is 8.7 to 10.9 ppm of the sensor's resistance.

## 4. CPU

The table below gives the CPU time of each run, user and system, from the make target's logs.

| Corner | CPU |
|---|---|
| tt | 148 s |
| ss_cold | 363 s |
| ff_hot | 142 s |
