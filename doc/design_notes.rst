Design notes
============

Each entry is a failure met while the first cut was built, with its cause and
the fix. Figures are from the schematic at the typical corner.

Chain and multiplier
--------------------

Gate levels lagged their sources at start-up
   With a stack of two back-to-back pfet pairs as gate bias, a start-up from
   zero at -12 dBm left every gate 0.5 to 0.6 V below its source, because the
   stack is gigaohms and never conducted at that swing. The bare chain stalled
   near 1.05 V after 8 us. One pair conducts symmetrically once it sees about
   1 V, so the gates recover within a few microseconds, and the same chain
   reached 2.9 V by 8 us. The bias is now one pair.

Secondary swing split unevenly
   The secondary drives four gates from GN and two from GP. With a floating
   secondary, GN swung 0.74 V peak to peak against 1.69 V on GP. The secondary
   is now split with its centre tap grounded for RF through 0.46 pF, and both
   ends swing alike.

Top pfet drops more than the nfets
   pfet_01v8 needs about 0.8 V of VSG at 1 nA/um, so at a 0.5 V port swing the
   node below it sat 0.3 V above VOUT. At the operating point the boosted
   swing gives it 0.86 V of VSG and it conducts. No change was made, but this
   device sets the chain's low-power limit.

IPVM inductance
   An in-phase gain of 2 with a loss near a tenth of the port power needs L1
   of about 150 nH at 30 fF of secondary load, far above an on-chip winding.
   The multiplier stays a model outside the drawn core, as the specification
   allows, and its value is recorded here for the layout work.

Diode-connected chain gave nothing on the shared match
   On the IGR chain's match the comparison chain could not deliver 2 uA at
   any VOUT, because its port resistance is near 13 kohm where the IGR's is
   near 3.5 kohm. It now has its own match (140 nH, 0.186 pF).

Benches
-------

Precharge drove the limiter hard on
   A window precharged above the limiter's onset starts from an operating
   point with the shunt fully on. VOUT fell from 2.27 to 0.05 V within the
   window and never recovered. The shunt gate's level is now carried from
   window to window like the chain's slow nodes.

Secant on the precharge wandered
   The first window loop paired each slope with the precharge, not with the
   VOUT at which it was measured, and walked out of range on the weak diode
   chain. The loop now keeps a bracket and takes a secant on the measured VOUT
   and slope.

Device currents vanished after reset
   ngspice drops saved device currents (``@r1[i]``, ``@m...[id]``) after
   ``reset``, and wrote a flat record for them. Each window now saves again
   before its transient.

Limiter driver too slow for a window
   The limiter's amplifier slews its shunt gate from a 12 nA tail, so it
   settles over microseconds. A 400-cycle window cannot follow it from an
   operating point. See the limiter section.

Housekeeping
------------

Start-up deadlock of the reference
   The kick pulled only the mirror gate, while the cascode bias, which comes
   from NBIAS, stayed off. The kick now pulls the cascode bias low too.

Half-started reference
   A follower from the kick node onto NBIAS settled at a low current, because
   the kick's own pull-down fought it. The kick now drives the mirror gate.

Runaway at 70 C
   The short lvt start-up pull-up leaked microamperes, held the kick on and
   drew 1 to 5 uA. It is now W 0.42 um, L 1 um.

Leakage when disabled
   lvt pfets at L 0.35 um leak 180 nA/um when off at ff_hot. Every pfet that is
   off in normal use now has L of 2 um or more.

VREF moved 43 mV over VOUT
   The mirrors' output conductance let VREF follow VOUT. Cascodes biased by a
   long weak diode (L 16 um) cut it to about 4 mV.

VREF settled slowly
   res_high_po carries 0.106 fF/um2 to substrate, about 0.3 pF on VREF, plus
   the diode's gate. The currents were doubled and the diode shrunk.

REF_OK glitch at power-up
   The second inverter of the timer was faster than the first. REF_OK is now
   held low while the kick is high.

False READY at VOUT of 0.8 V
   The timer ended before VREF had settled. The timer capacitor is now 0.2 pF.

Comparator tripped late
   A sizing mismatch in the second stage and a slow first stage moved the trip
   20 to 30 mV. The second stage's ratio now matches, with a four-unit tail
   and a small gate.

2.5 uA drawn when disabled
   The comparator's second stage fought its own disable pull-down. A pfet now
   turns the second stage off.
