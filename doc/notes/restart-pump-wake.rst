Restart: the integral pump's dump node collapses at wake
=========================================================

Seen
----

In the restart bench (signoff sim of bench restart at commit f4f7ef8, schematic)
the dump buffer tracked vi in standby, with po 7 mV above vi at tt. Within 5 ns
of wake the dump node, and po with it while hold was still asserted, fell to
0.02 to 0.06 V. Hold is released 15 ns after wake, and the bench printed the
figures below. At tt the release step is about -120 ppm of frequency.

.. list-table::
   :header-rows: 1

   * - Corner
     - dump_offset_mv
     - vi_release_mv
     - dump_wake_mv
   * - tt
     - -522.5
     - -2.36
     - -533.5
   * - ss_125
     - -374.9
     - -1.65
     - -511.5
   * - ff_m40
     - -545.6
     - -2.00
     - -497.4

A hand deck of the bias cell and cp_int alone, with the PFD outputs held in
reset and en raised with en_rf (scratch deck ``cpw.sp``, tt, schematic), shows
the cause. The NMOS gate vgn settled 5 ns after wake, while the PMOS gate vgp
took about 50 ns to fall from vdd to 0.75 V, and dump came back to vi only
100 ns after wake.

Cause
-----

In standby en parks vgp at vdd, and on wake only the 100 µA of the PMOS reference
(xpr1, xpr2) pulls the gates of the reference and the three output sources
(800 µm² of gate) down to their operating point. Until then the down source
sinks up to 300 µA more than the up source delivers into dump, against the 40 µA
tail of the dump buffer. This is the integral pump's counterpart of bias L4.

Fix
---

Open, in cp_int. The PMOS side needs the same treatment as the bias RF group:
keep vbp and vgp at their operating point in standby and switch the pump
elsewhere (at its cascodes or at the steering switches), or give vgp a fast
settling path. Until dump tracks vi
within a few mV at wake, releasing hold costs about 2 mV on vi. The restart
bench prints dump_offset_mv (po - vi just before the hold release),
vi_release_mv and dump_wake_mv to follow it.
