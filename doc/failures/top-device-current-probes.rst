Top bench: DAC switch currents reading on both sides
====================================================

Symptom
   With reltol = 2e-3, or with device bypass, the tracking script stopped at tt and ff because
   the first DAC's current was not steered clearly to one side. In 35 of 426 clocks at tt the
   off side's output switch reported about 3 uA while the on side reported 5.9 uA, so the two
   added up to more than the 6.5 uA that the DAC sources.

Cause
   The reported drain currents of the output switches are not what flows. The loop tracked as it
   does at trtol = 1 (0.104 against 0.058 %FS at tt), no recorded bit differed from y, and the
   extra current lasted a whole steering phase, which no charge on those nodes can supply. At
   trtol = 1 with the default reltol the smaller side read 0.08 % of the larger at the median
   clock.

Fix
   The script takes the larger side as the steered decision and gives up only where the two
   sides are within 20 % of each other, or where the larger one is under a quarter of its median.
   We dropped device bypass, which gave the same readings at tt and saved less time than
   reltol = 2e-3.

Run
   `signoff sim signoff/si_dsm.toml top` at tt, ss and ff with KLU, the step guides and
   reltol = 2e-3, and shortened 40 us copies of the top deck at tt with and without bypass.
