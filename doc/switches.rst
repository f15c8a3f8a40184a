Switches
========

Every switch in the signal path is one of three classes, set by what it passes. Reference switches
connect an array capacitor to refp (1.2 V) or refn (0.6 V). Virtual-ground switches are single
NMOS devices that take a bottom plate to vcmi (0.45 V) or to an OTA's summing node. Mid-rail
switches pass anything from 0.6 to 1.2 V, and carry the array's charge sharing, the biquad's
signal side and the hold buffer. In this cut every reference and mid-rail switch is a plain lvt
transmission gate, and the PMOS half is drawn at L = 0.35 um because the kit has no short lvt
PMOS model.

Each class has an on-resistance budget at 1.62 V, ss and -20 C (the ss_cold corner). The mid-rail
budget depends on where the switch sits, because it adds a time constant to a charge share, to a
filter settle, or a pole inside an OTA loop.

.. list-table::
   :header-rows: 1
   :widths: 12 30 40 10

   * - Class
     - Devices (W/L in um)
     - Instances
     - Budget
   * - reference
     - nfet_01v8_lvt 0.42/0.15 beside pfet_01v8_lvt 1/0.35
     - qdac_core: ``xhigh*``, ``xlow*``, ``xreset*``
     - 20 kOhm
   * - array
     - nfet_01v8_lvt 1/0.15 beside pfet_01v8_lvt 2/0.35
     - qdac_core: ``xshare*``, ``xoutput*``
     - 20 kOhm
   * - filter
     - nfet_01v8_lvt 4/0.15 beside pfet_01v8_lvt 4/0.35
     - biquad: ``xsa1*``, ``xsa2*``, ``xsb1*``, ``xsb2*``, ``xsl1*``, ``xsl2*``, ``xsf1*``, ``xsf2*``,
       ``xsd1*``, ``xsd2*``; shbuf: ``xs1s*``, ``xs2s*``
     - 5 kOhm
   * - loop
     - nfet_01v8_lvt 12/0.15 beside pfet_01v8_lvt 12/0.35
     - shbuf: ``xs1a*``, ``xs1c*``, ``xs2a*``, ``xs2c*``
     - 2 kOhm
   * - virtual ground
     - nfet_01v8 1.5/0.15
     - biquad: ``xsa3*``, ``xsa4*``, ``xsb3*``, ``xsb4*``, ``xsl3*``, ``xsl4*``, ``xsf3*``, ``xsf4*``,
       ``xsd3*``, ``xsd4*``; shbuf: ``xs1b*``, ``xs1d*``, ``xs1e*``, ``xs2b*``, ``xs2d*``, ``xs2e*``
     - 2 kOhm

The spare precharge gates (``xspare*``) and dummy share gates (``xdummy*``) of qdac_core are held
off. They are the reference and array sizes, and are drawn only so that the reset capacitor carries
the same junctions as every other node.

Switches inside an OTA loop
---------------------------

Only the hold buffer closes an OTA loop through switches. While a pair holds, its capacitor sits
between the summing node and the output, so the flip-around gates on the signal side (``xs1a*``,
``xs1c*``, ``xs2a*``, ``xs2c*``) are in series with the feedback path and take the 2 kOhm loop
budget. The bottom-plate gates on the summing-node side of the same loop (``xs1d*``, ``xs1e*``,
``xs2d*``, ``xs2e*``) are virtual-ground switches, whose budget is also 2 kOhm.

No biquad switch is in series with an OTA's feedback path. Both integrating capacitors are wired
straight from the summing node to the output. The loop and damping capacitors sample an output in
one phase and dump into a summing node in the other, so their gates never connect output and input
at the same time and take the 5 kOhm filter budget.

The refresh switches of each OTA's common-mode feedback are the array size, but they move only the
small charge of the 0.1 pF refresh capacitors and belong to none of the classes. Their effect is
in the common-mode margin that ``ota_ac`` measures with them in place.

Results
-------

The ``switch_r`` testbench draws one copy of every size exactly as its block does (same devices,
junction areas, NMOS bulk at vss and PMOS bulk at vdd, gates fully on at vdd and 0 V). It sweeps
the passed node from 0.45 to 1.2 V in 10 mV steps with 1 mV across each switch. The post-script
takes the worst over 0.6 to 1.2 V for the mid-rail classes, the worse of 0.6 and 1.2 V for the
reference class, and the value at 0.45 V for the virtual-ground class. Each figure below was
printed by ``signoff sim signoff/hemqad.toml switch_r --corner CORNER --out build/signoff/switch``
on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 20 16

   * - Class
     - tt (kOhm)
     - ss_cold (kOhm)
     - ff_hot (kOhm)
     - Budget (kOhm)
     - Worst at ss_cold falls at
     - Margin at ss_cold
   * - reference
     - 7.961
     - 9.185
     - 4.943
     - 20
     - 1.20 V (refp)
     - 54 %
   * - array
     - 4.333
     - 13.395
     - 2.263
     - 20
     - 0.84 V
     - 33 %
   * - filter
     - 1.902
     - 4.860
     - 0.781
     - 5
     - 0.90 V
     - 2.8 %
   * - loop
     - 0.597
     - 1.490
     - 0.260
     - 2
     - 0.90 V
     - 26 %
   * - virtual ground
     - 0.844
     - 1.302
     - 0.692
     - 2
     - 0.45 V
     - 35 %

At tt and ff_hot the worst point moves up to 1.09 to 1.20 V, where the NMOS half fades and the
PMOS half alone conducts. At ss_cold both halves are weak near mid-rail, which is case R2 of the
design review.

Choice
------

Every size meets its budget at every corner as a plain lvt gate, so no switch is widened and
none is boosted in this cut. The thick-oxide NMOS half with a boosted gate stays the fallback for
a class that misses.

The filter class is the close one. Its 0.14 kOhm of margin at ss_cold is about 7 mV of supply,
because the worst rises to 5.29 kOhm at 1.60 V (``--at vdd=1.6``), about 4 % per 10 mV. The
corners carry no device mismatch, so a gate on the slow side of its own spread can also cross the
budget at ss_cold. The filter gates have no room to shrink, so if their injection ever has to come
down, the boosted class is the way to do it.
