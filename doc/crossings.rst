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

.. include:: crossings_results.rst
