Restart: arbiter gave early in the reference's sense
====================================================

Seen
----

In the PFD, up is the reference side and dn the fb side. The restart cell set
early from up_won, so early was 1 when ref_pfd reached the PFD first, which is
an fb edge that came late. The logic's trim search (rtl/trim_search.sv) and the
loop model (model/zloop.py) read early as "the first fb edge led", so with the
cell's sense the search stepped the delay the wrong way and the refresh at each
wake moved the code away from the reference edge. No bench read early on
transistors.

Cause
-----

The arbiter's first note tested the order of up against dn and called early = 1
with up first the intended result. The sense was never held against the
logic's own reading.

Fix
---

early is now driven from the fb side of the mutex. The inverter chain that made
early moved from g_up to g_dn, and the dummy chain that balanced the mutex moved
to g_up, so both mutex outputs still carry the same load. With the cell
otherwise unchanged, early is 1 when the first fb edge after the release
reaches the PFD before ref_pfd.

The arbiter bench (benches/arbiter.py) holds the sense at every corner. It
runs the restart cell and the PFD with the cells that load them in the
synthesizer (both pumps and the filter on up and dn, cml2cmos driving fb,
tspc_div4 on fb, and a unit inverter on early as the logic's input). The
reference comes through 50 Ω with 30 ps edges. fb comes from a 0.4 V CML
source through 50 Ω into cml2cmos and stays static until its first edge. The
request rises 0.5 ns after a reference edge, as from clk80, and is released
as in the loop. A placement deck first finds the compared ref_pfd edge and the
delay from the fb source to the PFD pin, and each case deck then places the
first fb edge at its offset from ref_pfd at the PFD's inputs. A case whose
measured offset misses its aim by more than 2 ps fails the bench. early is read
from 1.0 to 2.0 ns after the later of the two edges and must be settled below
20 % or above 80 % of vdd.

The figure sense_errors counts the decisions against the defined sense among
the two 20 ps cases, and the project row arbiter_sense holds it at 0. The
5 ps cases are printed for information. The results of signoff sim of bench
arbiter (schematic, commit d6cdb5a at tt, 0477618 at ss_125 and ff_m40, with
the same restart cell and bench) are given in the table below, with the offsets
in ps as measured at the PFD's inputs. The runs shared the machine with other
benches, which sets their wall time.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_125
     - ff_m40
   * - offset_fb_lead_20ps, early_fb_lead_20ps
     - -20.01, 1
     - -20.01, 1
     - -20.02, 1
   * - offset_fb_lag_20ps, early_fb_lag_20ps
     - 20.00, 0
     - 19.99, 0
     - 19.99, 0
   * - offset_fb_lead_5ps, early_fb_lead_5ps
     - -5.01, 1
     - -5.01, 1
     - -5.02, 1
   * - offset_fb_lag_5ps, early_fb_lag_5ps
     - 4.99, 0
     - 4.99, 0
     - 4.98, 0
   * - fb_path_delay_ps
     - 203.2
     - 273.26
     - 156.69
   * - sense_errors
     - 0
     - 0
     - 0
   * - run_minutes
     - 4.09
     - 5.79
     - 5.55
