Design notes
============

These notes give the first-cut sizes of Spire-Mix and the places where the
benches moved the design away from the plan's hand estimates. Figures are from
the schematic with estimated wire loads, from ``signoff sim`` runs of the named
bench, unless a line says otherwise.

Signal path
-----------

The RF pin drives node x through a 10 pF cap_cmim DC block. Node x is the
source of the CG device (40 fingers of 2.25/0.13 um, 2.1 mA) and its NMOS sink,
and it drives the CS gate (40 fingers of 2.75/0.13 um, 2.0 mA) through a 2 pF
coupling capacitor. PMOS bleed sources (22 fingers of 3/0.3 um) take about
1.1 mA from each drain, so each switch path carries about 0.9 mA.

- The input node carries about 455 fF, which limits S11 to about -11 dB at
  every corner (``conv``).
- The CS output resistance at L = 0.13 um is about 500 ohm, so the drain
  currents differ by a factor of 1.07 to 1.17 over corners. The DC currents in
  the two switch paths differ more at slow_cold (0.90 and 0.65 mA), because the
  CS current falls with its drain voltage. The difference is commutated at
  2.4 GHz and shows as differential ripple at the IF nodes (about 4 mV peak to
  peak at tt under mismatch, before the preamp).

Each of the eight quad switches is 40/0.13 um in 8 fingers. At slow_cold its
Vgs - Vth is 0.14 to 0.17 V at the operating point and the CG keeps 14 mV of
Vds - Vdsat (``conv``). The IF load is 300 ohm of rppd a side with 1.5 pF to
vdd and a 1 pF bridge, which leaves the 5 MHz output flat and filters 2.4 and
4.8 GHz.

LO pulses
---------

Each phase is a NAND2 followed by one inverter that drives its two switch
gates. A switch carrying 0.9 mA conducts only when its gate is above
v(da) + Vth, so the hand-off rule is set against that gate-referred threshold
(0.91 V at slow_cold, 1.02 V at tt, 1.13 V at fast_hot). A strong NAND
pull-down gives an early rising edge and a weak driver NMOS a late falling edge,
so adjacent pulses cross at or just above that threshold. The plan's rule that
pulses must not overlap at mid-swing was dropped, because a switch is off at
mid-swing anyway. ``conv`` prints the gap at the threshold (-8.5 ps at
slow_cold, -1.6 ps at tt and -0.1 ps at fast_hot, where a negative gap is an
overlap) and at mid-swing.

Offset trim
-----------

The DAC unit is a 10/1.25 um PMOS in two fingers at 3.1 uA, the same device as
the eight-unit ``pdac`` reference in ``bias``, so the LSB tracks the reference.
A differential LSB is 1.8 to 2.1 mV over corners. The half-unit cell is steered
to ``if_n`` while ``settle`` is low and to ``if_p`` once it is high, which moves
the held result up by half an LSB.

The SAR keeps a trial bit when ``comp`` is low, so it ends on the largest code
whose output is still below zero, and the half-LSB move centres the residual.
It takes no decision on the first rising edge that sees ``enable``, so the
first decision reads an evaluation made with the reset code 100000 in place.
With ``enable`` asserted before the rising edge at 5 ns, ``done`` rises at
125 ns.

The preamp pair is 200/1.5 um with a 100 uA tail of five 4/0.5 um units, the
same device as the ``npre`` reference. Its gain is 5 to 6 at 5 MHz, not the
plan's 10, because the pair has little Vds at the fast_hot common mode. The
comparator's input-referred offset sigma is still 0.31 to 0.47 mV against the
0.83 mV allowed (block bench, 20 mismatched copies a corner). The preamp passes
2.4 GHz with a gain of about 2.3, so IF ripple reaches the latch. In CI the whole
trim loop left at most 1.53 mV in 20 mismatch samples at tt, and at most 0.87
and 1.40 mV in 10 samples each at slow_cold and fast_hot (``trim``).

Every current comes from ``iref`` through mirrors, and no block has a
feedback amplifier or a self-biased loop, so there is no stability or start-up
case to show. A 200 ns supply ramp of bias and balun settled to the same
operating point as ``.op`` in the block bench.

Simulation settings
-------------------

Every bench uses gear integration at reltol = 1e-3 with a 20 ps step limit.
Against reltol = 1e-4 and a 5 ps limit, the conversion gain at tt moved by
0.02 dB and the trimmed offsets of two mismatch samples by 0.002 mV, and the
run time halved.

The noise figure is an estimate. ``nf`` holds the switch state p0 and runs
``.noise`` at 2.405 GHz. With white noise folded from every odd harmonic of
the 2.4 GHz commutation and the signal taken from the two first-order
sidebands, F_dsb = (pi^2/8) x (total output noise / output noise of the source
resistor). Flicker noise and the noise of the switches while they change state
are not counted. The rppd loads do make noise in ``.noise`` (checked on a
single resistor).
