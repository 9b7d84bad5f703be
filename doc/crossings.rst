Crossings
=========

The corners of the specification pair slow devices with cold and a low
supply, and fast devices with heat and a high supply. A block can also fail
where the ranges cross, so each block's own bench is run once at five more
corners, outside CI:

================  =======  ======  ======  ==================
Crossing          Devices  Supply  Temp    Resistors and caps
================  =======  ======  ======  ==================
ss_hot_low        ss       1.62 V  70 C    high
ff_hot_low        ff       1.62 V  70 C    low
ff_cold_high      ff       1.98 V  0 C     low
ff_passives_high  ff       1.98 V  70 C    high
ss_passives_low   ss       1.62 V  0 C     low
================  =======  ======  ======  ==================

You run them with ``make crossings``. It builds the drawn core, runs
``signoff sim crossings/wharfrect.toml BENCH --corner CROSSING`` for each
bench named by a cell in ``signoff/wharfrect.toml``, one crossing after
another for each bench, and writes the table below from each run's figures.
The supply only reaches the test path (VDDT), because every other block runs
from VOUT. Rows that name their own corners (for example ``chain_leakage``
at ff_hot) are not run at the crossings.

What the crossings found
------------------------

The run below used the circuits of commit 0eeff1b, the drawn core's
extraction in the core bench and the schematic elsewhere. It found these
cases, which are open and are not rows of CI, because CI runs the three
corners of the specification alone:

- ``limiter_phase_margin`` fell to 39.5 degrees at ff_cold_high and 41.1
  degrees at ss_passives_low. The limiter's proportional capacitor was then
  raised from 1.6 to 2.3 pF for a miss at tt (design notes, Phase margin
  after the reference changed), and a second run of the limiter_loop bench
  at those two crossings gave 45.5 and 46.0 degrees (signoff sim of
  ``crossings/wharfrect.toml``, schematic). The table below keeps the first
  run.
- ``core_gate_drift`` is 0.12% at ss_passives_low, over the 0.1% that the
  other crossings meet, for the slow gates of a cold chain (see the design
  notes).
- The detector misses the rows that it misses at the corners
  (``ready_threshold_mismatch``, ``ready_down``, ``ready_down_mismatch``),
  by similar margins. At ss_passives_low one of the 30 samples (sample 11)
  did not raise READY on the bench's ramp to 1.05 V, so its threshold lies
  above that, and that crossing gives no mismatch figure.
- The overload bench, which holds the port shunt, was left out of that
  run. It was run later, at commit 4909700 on the product board matched
  again (signoff sim of ``crossings/wharfrect.toml``, one run a crossing,
  the drawn core extracted and the other blocks on the schematic),
  and it misses at every crossing, as at the corners:

  ================  ==============  ===============  =====================
  Crossing          overload_vout   overload_stress  overload_gate_cathode
  ================  ==============  ===============  =====================
  ss_hot_low        1.958 V         2.104 V          2.104 V
  ff_hot_low        1.700 V         2.015 V          1.958 V
  ff_cold_high      1.705 V         2.154 V          2.154 V
  ff_passives_high  1.700 V         2.337 V          2.017 V
  ss_passives_low   1.990 V         2.370 V          2.324 V
  ================  ==============  ===============  =====================

  The worst device is the chain's own gate and its coupling capacitor where
  the two stress figures agree, and the reference's timer switch (xmnrl,
  drain to gate) at ff_hot_low and ff_passives_high. ready_no_early_overload
  is met at every crossing.

Every other row met its limit at every crossing: the drawn core's
efficiency (13.7 to 16.4%), the reference's spread, the detector's threshold
and hysteresis on the nominal sample, and every test-path row. The nominal
threshold comes close to both ends of its window there (0.909 V at
ff_passives_high, 0.998 V at ss_passives_low).

Results
-------

.. include:: crossings_results.rst
