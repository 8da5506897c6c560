.. ------------------------------------------------------------------------------
.. register_map.rst    pll_ctrl registers and write sequences
.. ------------------------------------------------------------------------------

=========================
beclocksynth register map
=========================

1 Register interface
====================

The control logic pll_ctrl holds its settings and status in eight 8-bit
registers on a 4-bit address bus. The bus is synchronous to clk80, the
320 MHz reference divided by four (12.5 ns). A write takes wdata into the
addressed register on every rising clk80 edge at which we is high, so one
write is one cycle of we. A read is a decode of addr and needs no strobe, so
rdata is valid within the cycle that addr is applied and can be sampled on
the next rising edge. Reads have no side effects. The bus inputs are not
synchronised inside pll_ctrl and must be driven from logic clocked by clk80.

The bus and the pins that share its functions are listed below.

=========  =========  =====  =====================================================
Port       Direction  Width  Function
=========  =========  =====  =====================================================
clk80      in         1      bus and register clock
rst_n      in         1      asynchronous reset, released on the second clk80 edge
addr       in         4      register address
wdata      in         8      write data
we         in         1      write enable, sampled on the rising clk80 edge
rdata      out        8      read data of the register at addr
en         in         1      ORed with CTRL enable
standby    in         1      ORed with CTRL standby
chan       in         1      ORed with CTRL chan
locked     out        1      copy of STATUS locked
lost       out        1      copy of STATUS lost
cal_fail   out        1      copy of STATUS cal_fail
=========  =========  =====  =====================================================

Every register is reset while rst_n is low and leaves reset on the second
rising clk80 edge after rst_n rises, so a write in the first two cycles is
lost. The register clock is never gated, and the bus works in every state,
standby included. Note that the pins en, standby and chan are ORed with
their CTRL bits, so a pin held high cannot be overridden from the bus.

2 Registers
===========

2.1 Access codes
----------------

The access codes of the register table have the meanings below.

======  ===============================================================
Code    Meaning
======  ===============================================================
RW      written and read back as written
RO      read only, writes are ignored
WO      written only, reads give the RO field that shares its bits
RW1C    reads the flag, a 1 written clears it and a 0 leaves it
WSC     a 1 written acts once in the next clk80 cycle, reads give 0
======  ===============================================================

2.2 Register table
------------------

Every field of every address is listed in the table below. A field name is
the name of its signal in pll_regs, reset values are decimal, and reserved
bits read 0 and ignore writes.

=======  ========  ==================  ====  ======  =====  ===============================================
Address  Register  Field               Bits  Access  Reset  Meaning
=======  ========  ==================  ====  ======  =====  ===============================================
0x0      CTRL      reserved            7:5   RO      0
0x0      CTRL      recal               4     WSC     0      new calibration from START
0x0      CTRL      auto_recal          3     RW      0      a loss of lock runs a new band search
0x0      CTRL      chan                2     RW      0      channel, 0 for 9.60 GHz (N = 30), 1 for 9.92 GHz
                                                            (N = 31)
0x0      CTRL      standby             1     RW      0      standby request
0x0      CTRL      enable              0     RW      0      synthesizer enable
0x1      BAND      band_override       7     RW      0      band search skipped, band_value used
0x1      BAND      reserved            6:5   RO      0
0x1      BAND      band_value          4:0   WO      16     band code used under band_override
0x1      BAND      band                4:0   RO      16     band code in use
0x2      SEARCH    near_log2           7:4   RW      9      nearest-of-two window, 2^n clk80 cycles
0x2      SEARCH    step_log2           3:0   RW      8      search step window, 2^n clk80 cycles
0x3      LOCK      reserved            7     RO      0
0x3      LOCK      windows_needed      6:4   RW      4      good count windows in a row for lock in ACQUIRE
0x3      LOCK      window_log2         3:0   RW      6      ACQUIRE count window, 2^n clk80 cycles
0x4      RUN       wake_run_log2       7:4   RW      4      clean run and count window in WAKE, 2^n cycles
0x4      RUN       acquire_run_log2    3:0   RW      6      clean run in ACQUIRE, 2^n clk80 cycles
0x5      TRIM      trim_override       7     RW      0      trim search and refresh skipped, slip_value and
                                                            trim_value used
0x5      TRIM      reserved            6:5   RO      0
0x5      TRIM      trim_value          4:0   WO      16     restart delay code under trim_override
0x5      TRIM      trim                4:0   RO      16     restart delay code in use
0x6      STATUS    state               7:4   RO      0      sequencer state, coded as in section 2.3
0x6      STATUS    reserved            3     RO      0
0x6      STATUS    cal_fail            2     RW1C    0      calibration failed
0x6      STATUS    lost                1     RW1C    0      lock was lost since the flag was cleared
0x6      STATUS    locked              0     RO      0      sequencer in LOCKED
0x7      SLIP      reserved            7:5   RO      0
0x7      SLIP      slip_value          4:0   WO      0      restart slip under trim_override
0x7      SLIP      slip                4:0   RO      0      restart slip in use, cycles at N - 1 after the
                                                            first fb edge
0x8-0xF  -         reserved            7:0   RO      0
=======  ========  ==================  ====  ======  =====  ===============================================

The search windows are taken when a band search starts and are held to
6 to 11 (64 to 2048 cycles). The count windows of ACQUIRE and WAKE are held
to 4 to 10, and a clean run of more than 2^10 cycles is taken as 1024
cycles. A clean run is a run of clk80 cycles in which the phase flag stays
low. With windows_needed at 0, ACQUIRE locks on vi, the flag's self-test
and the clean run alone.
WAKE needs one good count window of 2^wake_run_log2 cycles whatever
windows_needed is.

The band override takes effect when the next band search starts, that is on
the START to SEARCH step of a cold start, a recalibration or a channel
change. Until then BAND reads the code found by the last search. The trim
override takes effect on the next clk80 cycle and holds the slip and the
delay at the values written to SLIP and TRIM, skips the TRIM state after
ACQUIRE and stops the trim refresh at each wake. While it is set, a new
slip_value or trim_value is taken on the next cycle as well. When
trim_override is cleared, the codes in use are kept until the next trim
search.

The slip and the delay code set where the first compared feedback edge
falls after a restart. For slip k the divider counts N - 1 for the k output
cycles after the first fb edge, so each unit of slip moves the edge one VCO
period earlier, which is about 16 delay codes. A higher delay code moves the
edge later. The trim search of the TRIM state takes nine trials, each a short
standby and wake of 20 clk80 cycles whose early result decides one bit. With
the delay parked at code 24, four trials find the slip by successive
approximation over 12 to 27. Five more then find the delay code, starting
from 16.

At each wake the trim refresh moves the delay by one code, later when early
is set and earlier when it is clear. At either end of the delay range it
carries into the slip instead. An early edge at delay 31 gives slip - 1 and
delay 15, and a late edge at delay 0 gives slip + 1 and delay 16.

When the phase flag is high in two clk80 cycles in a row after a wake's first
comparison, the refresh moves the slip by one instead, down when early is set
and up when it is clear, and keeps the delay code. This does not apply at
slip 0 or 31 in that direction, or after two whole slips in a row.

cal_fail is set when ACQUIRE does not lock within 800 clk80 cycles (10 us),
and in every WAKE or LOCKED cycle in which the codes in use stand at an end
of their joint range, slip 0 with delay 31 or slip 31 with delay 0, without
trim_override. A write of 1 does not clear it then. It is also cleared on
entry to START. lost is set when lock is lost in LOCKED and is also cleared
on entry to BIAS. A recal written in OFF, BIAS or STANDBY is ignored.

2.3 Sequencer states
--------------------

The state field of STATUS takes the codes below.

====  ========  ===========================================================
Code  State     Meaning
====  ========  ===========================================================
0     OFF       every block off
1     BIAS      bias settling, 400 clk80 cycles (5 us)
2     START     oscillator and divider start, 8 cycles
3     SEARCH    band search, pumps off and vi precharged to vref
4     ACQUIRE   lock on the found band, at most 800 cycles
5     TRIM      restart slip and delay search, nine trials of 20 cycles
6     LOCKED    locked, loss of lock watched
7     STANDBY   band code and integral charge held, bias on
8     WAKE      restart and relock, at most 400 cycles, then ACQUIRE
9     FAIL      calibration failed, bias on
====  ========  ===========================================================

3 Write sequences
=================

3.1 Cold start
--------------

A cold start needs the reference running, so that clk80 runs, and takes the
steps below. The settings of SEARCH, LOCK and RUN at reset are the designed
ones and are normally left alone.

1. Hold rst_n low until the reference runs, release it and wait two clk80
   cycles.
2. Write CTRL 0x01 for 9.60 GHz or 0x05 for 9.92 GHz. Add 0x08 for
   auto_recal.
3. Poll STATUS until locked (bit 0) or cal_fail (bit 2) is set. The
   specification's cold lock limit is 50 us from the CTRL write.
4. On cal_fail, write CTRL with recal added to the value of step 2 (0x11 or
   0x15) to run the calibration again. Entry to START clears cal_fail.

3.2 Channel change
------------------

A change between 9.60 and 9.92 GHz is a new calibration of the new channel,
because the band, slip and delay codes of the old channel are not kept.
Both overrides must be cleared first, or written with the new channel's
codes in BAND, SLIP and TRIM, because they apply to either channel.

1. Write BAND 0x00 and TRIM 0x00 if an override is set.
2. Write CTRL 0x05 to go from 9.60 to 9.92 GHz, or 0x01 to go back, with
   0x08 added for auto_recal. locked falls and the sequencer runs START,
   SEARCH, ACQUIRE and TRIM on the new channel (N = 30 + chan).
3. Poll STATUS until locked or cal_fail is set, as in a cold start less the
   400 cycles of BIAS.

Note that the chan pin must be low for CTRL to select 9.60 GHz. A channel
written in STANDBY is calibrated on wake.

3.3 Standby
-----------

Standby holds the band code and the integral charge with the oscillator,
divider, output buffer and pumps off, and the bias on.

1. Write CTRL with standby added (0x03 at 9.60 GHz, 0x07 at 9.92 GHz,
   0x08 more with auto_recal).
2. STATUS reads STANDBY (code 7) with locked clear within two clk80
   cycles.

Standby is entered from LOCKED, and from WAKE when it is requested again
during a wake. A request made in another state waits until lock.

3.4 Wake
--------

Wake restarts the oscillator, divider and phase detector together on one
reference edge and relocks on the held band.

1. Once STATUS reads STANDBY, write CTRL without standby (0x01 or 0x05,
   0x08 more with auto_recal).
2. Poll STATUS until locked. The specification's relock limit is 500 ns
   (40 clk80 cycles).
3. Read STATUS once more for cal_fail, which is set when the trim refresh
   has carried the slip and delay to an end of their joint range. A
   recalibration (CTRL with recal) is then needed.

A WAKE that does not lock within 400 cycles passes to ACQUIRE on the held
band, and from there to LOCKED or FAIL.

4 Differences from the plan
===========================

The register block of the plan (beclocksynth architecture, section 5) has
CTRL, BAND, SEARCH, LOCK, TRIM and STATUS and gives neither addresses nor
bit positions. The RTL differs from it as follows.

* The RTL has two registers more. RUN (0x4) holds the clean-run lengths of
  ACQUIRE and WAKE, and SLIP (0x7) the restart slip. The plan has no such
  settings.
* CTRL has a recal bit, which the plan does not list.
* BAND, TRIM and SLIP read back the codes in use, not the override codes
  written. The written codes can be seen only once an override has taken
  effect.
* The bias time (400 cycles), the ACQUIRE time-out (800 cycles) and the WAKE
  time-out (400 cycles) are fixed in the RTL and have no register.
* STATUS reports two states that the plan's sequence does not name, START
  and FAIL.
* The plan gives en, standby and chan both as pins and as CTRL bits without
  saying how they combine. The RTL ORs each pin with its bit.
