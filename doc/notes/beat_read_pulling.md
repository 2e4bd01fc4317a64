# Ring read of the whole-block benches under the running reference

## 1. Failure

In the clean-clone run of commit 0fc311c, the trimmed bench at ff_hot gave no figures. Its post read the ring over 20 cycles from 0.3 us after the kept code (code 12) and stopped because the two half windows of that read, 49.11528 and 49.11319 ns, differed by 2.093 ps against the limit of 2 ps ("still settling"). Without that read, beat_trimmed had no value at ff_hot.

## 2. Cause

The running reference pulls the ring. The per-cycle periods of that run, and of two scratch runs of that deck at code 12 from the start (ff_hot, 6 us each, extracted core of commit 0fc311c), show it:

- With ref_clk running, the period dips by up to 8 ps each time a beat edge comes, that is each time a reference edge meets a ring_clk edge in the mixer flip-flop. It recovers over some tens of cycles. The dips come twice a beat period, about every 28 cycles at a 363 kHz beat.
- With ref_clk held low, no dip is left. The period rises smoothly by 3 ps from 2 to 6 us as the start settles.

A window of a fixed 20 cycles splits a pulling cycle at a place that moves with the reference's phase. The 20-cycle read passed at tt and ss_cold and in earlier runs because of where the dips fell. Over one whole beat period the pulling shifts the mean ring period by a few ps, that is tens of ppm of the ring or a few tenths of a percent of the beat. That is far below the one-reference-period quantization (about 1.4 to 1.8 %) of a single beat period.

## 3. Fix

The whole and trimmed posts (tools/ringpost.tcl, beat_and_ring) read the ring over the ring cycles of the beat period that the beat is read from: whole pulling cycles. The settling check keeps its 2 ps limit and compares the two halves of that period, each holding one meeting. On the waveforms of the failed run the halves differ by 0.97 ps (tt), 1.56 ps (ss_cold) and 1.06 ps (ff_hot), and the trimmed bench reads 273.97, 219.78 and 363.63 kHz. The decks are unchanged.

The pulling itself is left as it is. It moves no row, and the cycle-to-cycle swing averages out over each beat period that the calibration logic counts.
