Comparator offset at the fast corner
====================================

Over five fixed-seed samples the comparator's offset is -2.70 to 6.35 mV at ff, 1.32 V and 85 C, which is
13.8 mV at 3 sigma about the mean against 10 mV (``signoff sim signoff/odec.toml comparator --corner fast``,
schematic). At typical and slow the same samples give 3.3 and 3.4 mV. The preamplifier gain is 2.8 at fast
with nominal devices and 1.5 to 3.0 over the samples, against 4.8 at typical and 5.5 at slow, so the
StrongARM's own offset is divided far less there. The noise estimate rises with it, to 0.39 mV at fast
(0.38 to 0.51 mV over the samples).

Fix
---

The StrongARM input pair went from 4 um to 48 um (l = 0.2 um, twelve fingers), so that the latch's own
offset, which the low preamplifier gain passes on at fast, shrinks with its area. Over the same five samples
the offset is then 8.1 / 5.1 / 5.4 mV at 3 sigma at fast / slow / typical, the noise estimate 0.34 / 0.25 /
0.25 mV and the decision time 0.33 / 0.90 / 0.49 ns at the inl bench's 250 MHz CALCLK (``signoff sim
signoff/odec.toml comparator --samples 5``, schematic).

.. list-table:: Attempts at fast, five samples, schematic
   :header-rows: 1

   * - Change
     - Offset at 3 sigma
     - Preamplifier gain
   * - StrongARM pair 16 um
     - 11.0 mV
     - 2.1 to 3.1
   * - that and the preamplifier pair 96 um
     - 17.2 mV
     - 1.1 to 2.1
   * - StrongARM pair 48 um, preamplifier 32 um
     - 8.1 mV
     - 2.1 to 3.1

Before the fix, the cause of the gain's spread at fast was not traced. The gain is the lever: a
higher load with the tail current scaled to keep the output common mode, or a wider StrongARM input pair. The swapped search of the logic cancels most of the offset (the
residual after the swap is under 0.5 mV in every sample, mostly the sense resistors' mismatch), but the
row budgets the offset itself.
