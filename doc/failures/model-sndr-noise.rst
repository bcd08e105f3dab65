Model: SNDR at ff below 56 dB from the sampled noise
=====================================================

Symptom
   The first model_sndr runs read 56.39 dB at tt, 58.02 dB at ss and 54.89 dB at ff, so the
   sndr row misses at ff. The noise budget of the plan gives about 61 dB, and the model reads
   61.07 dB with its 21 nA a sampling event.

Cause
   The sampled noise, not the integrator's error, sets the figure. With the noise set to zero
   in the tt parameter file, the model reads 79.9 dB. The .noise estimate of si_integrator1
   (extracted) gives 36, 30 and 44 nA rms a sampling event at tt, ss and ff. At tt the
   differential memory-gate noise is 134 uV rms against 45 uV for kT/C of the 4 pF memory
   capacitors alone, so the excess factor is about 9 in power, twice the 4.5 of the budget.
   Almost all of it lies between 1 and 100 MHz, inside the loop bandwidth of the sampling pair.
   Below 100 kHz there is 26 uV, about 4 % of the power, so counting flicker noise as white
   per sample moves nothing.

   The DAC level does not enter. At ff it is 7.52 uA and the tone is 1.3 dB further below it,
   but the noise is the same fraction lower in the same units: the ff parameter file with both
   DACs set to 6.5 uA reads 54.89 dB as well.

Attempt
   We scaled the four memory capacitors of si_integrator1 from 44 by 44 um to 62 by 62 um (about
   8 pF) in copies of the extracted netlists of the tt and ff runs, and characterised them again
   with si_dsm.blocks. The noise fell to 27 nA at tt, and the model read 58.5 dB at tt and
   57.5 dB at ff.

   This is not adopted yet. The larger capacitors lengthen the settling time constant from about
   15 to 30 ns, and the drawn integrator, its transfer error at ss, the supply step and the loop
   margins must be run again with them. The row stands in the pending list with its figures.

Run
   `signoff sim signoff/si_dsm.toml model_sndr --corner tt` (ss, ff), and
   `python3 -m si_dsm.model_sndr --parameters FILE` on the edited parameter files.
