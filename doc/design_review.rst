Design review
=============

The plan was reviewed before design work by working concrete cases through it at the worst
corner. Each finding below held for the plan and is carried by the circuits, logic or benches.
The last column names the run that covers it. Where that run can only come with later work, the
entry says so and the item stands in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An LSB set by IBIAS times one rhigh segment spans 10.9 to 21.3 mV over the corners, so
       the R peak either pins the pointer at 31 or crosses too few levels.
     - serious
     - LSB = VCM/40 as a resistor ratio. An OTA forces VCM/2 across a 20-segment replica that
       sits in series below the string, so one current flows through both and no mirror is
       needed.
     - main bench prints the LSB it measured (row ``lsb``), at every corner. 14.997 mV at tt
       on the schematic.
   * - R2
     - With L16 tied to VCM, the two ladder halves carry different currents and a 3 % mismatch
       bends the ladder at L16 by about 3.7 mV.
     - serious
     - One current through all 31 segments. A second OTA drives the L0 sink so that L16 sits
       at VCM.
     - threshold row at L0, L8, L16, L24 and L31 over 16 mismatch samples.
   * - R3
     - A complementary self-biased comparator starves at ss, 1.08 V, 0 C with a tap of 0.84 V,
       its delay exceeds 100 us and the pointer runs away.
     - serious
     - NMOS-input self-biased stage over levels of 0.36 to 0.825 V.
     - delay bench at L0 and L31 with the supply 25 mV low (rows ``cmp_delay_l0`` and
       ``cmp_delay_l31``), main bench at ss. 1.98 us at L0 and 1.08 us at L31 at ss on the
       schematic.
   * - R4
     - R1 above 25 TOhm leaves the IA railed for minutes after power-up or an electrode step,
       and va returns to VCM with nothing flagged.
     - serious
     - fe_rst shorts R1 and R2. It is high during reset, after 20 ms at an end of the ladder,
       and after 2.6 s without a crossing.
     - idd bench brings the chain up from a supply ramp with 300 mV offset (row
       ``chain_startup``), which is pending: va leaves VCM after release while the IA outputs
       drift in the transient. The two stabiliser triggers and the electrode-step run come
       with the baseline stabiliser and are pending.
   * - R5
     - A trim made as a weak-inversion ratio scales with absolute temperature and leaves
       5.2 mV after a 20 mV trim at 70 C.
     - serious
     - Offset sigma at most 4 mV and a trim step that stays within 10 % over temperature and
       supply.
     - threshold row over mismatch at ss and ff.
   * - R6
     - A complementary comparator trimmed at L16 changes its offset at the ends of the ladder.
     - serious
     - NMOS-input stage, and a budget line for offset change with tap.
     - threshold row at three taps.
   * - R7
     - Nothing limited the bandwidth in front of the comparators, so va carried 4.5 to
       7.5 mVrms of noise and the two-LSB window was 2 to 3.6 sigma.
     - serious
     - PGA closed-loop bandwidth of 1 to 2 kHz at gain 12.
     - noise bench prints the whole-band noise at va (row ``va_noise``). Pending: the
       operating point with reset open does not converge, so .noise has no valid bias point
       yet.
   * - R8
     - A 4-bit offset-binary trim of 2.8 mV a step spans -22.4 to +19.6 mV, short of +20 mV.
     - minor
     - Code k adds (k - 7.5) steps, so the span is +-21 mV.
     - trim bench prints the span of each comparator (rows ``trim_span_hi`` and
       ``trim_span_lo``). 21.6 to 21.9 mV over 16 samples at tt on the schematic, and 19.5 mV
       at ss, which stands in the pending list.
   * - R9
     - After cal exit, reset release or the jump to 16, stale synchroniser samples are
       accepted as a crossing.
     - minor
     - Every code change clears the two-edge history and ignores two edges. Nothing is
       accepted while fe_rst is high.
     - logic bench cases for cal exit and reset release. The jump to 16 comes with the
       baseline stabiliser and is pending.
   * - S1
     - The ripple bench puts the supply square in phase with the clock, so a comparator
       glitch from a supply edge just before the sampling edge is never sampled there. Sampled
       in every period, such a glitch passes the two-edge rule.
     - serious
     - The control is also replayed on the ripple run's comparator outputs with the square
       inverted and with its rising or falling edge 2 us and 0.5 us before the sampling edge.
     - row ``ripple_phases``, five phases of 2 ms at every corner.
   * - S2
     - At p = 31 with va above L31, cmp_hi stays high and the two-edge rule would send a REQ
       on every other edge while p cannot move.
     - serious
     - cmp_hi at p = 31 and cmp_lo at p = 0 are never accepted as crossings. p, REQ and DIR
       hold, and only the saturation timer will use them.
     - logic bench holds va above L31 and below L0 and counts requests.
   * - S3
     - A psrr bench on a symmetrical IA cancels the supply error of the two amplifiers, while
       a 300 mV offset puts them at 0.45 and 0.15 V with unequal errors.
     - serious
     - The psrr bench applies the 300 mV offset in both polarities and reports the lower
       figure.
     - psrr row, and row ``psrr_mismatch`` with four mismatch samples.
   * - S4
     - Cal compares a tap with itself and so leaves the offsets of the two ladder OTAs and the
       error of the planned L31 mirror untrimmed, about 3 mV beyond the threshold budget.
     - serious
     - In cal each comparator compares L16 with VCM, which also trims the centring OTA's
       offset. The mirror is replaced by the replica in series with the string, and the
       replica OTA is budgeted over mismatch.
     - threshold row over 16 mismatch samples, ladder included.
   * - R10
     - The first cut's feedback nodes met 49 plus pins of Cg, each behind the kit's 55 mOhm, so
       891 S stood beside R1's 1e-15 S; the IA had no operating point with reset open and the
       benches moved the electrodes to hold its outputs.
     - serious
     - Each feedback node meets one plus pin (C1 plus plates on the OTA outputs, Cg as two
       units in opposite orientation); R1 held in a conductance band; no bench moves its
       stimulus.
     - zin and r1 benches with reset open at every corner, with no transient fallback; the
       chain's small-signal benches still fall back (pending).
   * - R11
     - With Cg = 9.8 pF the band that noise and leakage leave for R1's conductance was empty
       at 70 C.
     - serious
     - C1 = 0.6 pF and Cg = 14.7 pF; G between 1e-13 and 4.5e-13 S.
     - rows ``r1_floor`` and ``r1_ceiling`` at 0 and 70 C at every corner; the noise row.
   * - R12
     - A zero-bias stack of devices at most 10 um long gives about 4e-15 S at tt.
     - serious
     - R1's gate set by a translinear replica referred to the pin.
     - the same two rows.
   * - R13
     - A 0.6 MOhm reset switch with C1 bypassing it adds a pole and a zero that cost the
       follower loop its margin in reset.
     - serious
     - T-switch with its middle node held at the pin. Thin-oxide devices leak too much at the
       feedback node, so both are thick oxide, which meets 5 kOhm only at low pins at ss.
     - ``stability_ia`` by a series break in reset (bench not yet changed; pending).
   * - R14
     - The feedback transistor's 0.57 pF overlap explains a common-mode gain of 3.9 but not a
       differential gain near 50.4.
     - serious
     - An .ac run of the first cut found the common-mode current through C1 equal to the
       current into the feedback transistor's gate; Cg, R1 and the switch carry almost none.
     - cmrr bench to print the IA's common-mode gain (pending).
   * - R15
     - A narrower pair of the same area leaves the tail too little headroom at a 0.45 V pin.
     - serious
     - The wide pair stays; the first-stage loads are sized so their Vgs stays under 0.45 V at
       ss.
     - gain and psrr rows at ss with the offset in both polarities (pending).
   * - R16
     - The stability bench read the IA about 10 deg high.
     - serious
     - Loop gain by a series break inside the loop.
     - ``stability_ia`` (pending).
   * - R17
     - The first-stage loads made 9.8 of 10.3 uVrms of noise.
     - serious
     - Loads of 8 um by 80 um (eight 10 um devices in series): their input-referred flicker
       falls with the square of their length.
     - noise row at every corner (pending: the chain's operating point).
   * - S5
     - Trimmed at 27 C and 1.2 V, L16 fell up to 4.6 mV further below VCM at 1.08 V and 70 C:
       4.69 mV threshold error at ss.
     - serious
     - Self-cascode centring pair and a wider top source.
     - row ``threshold_low_supply_hot``.
   * - S6
     - The stab bench's least of eight at tt and ff is the margin with reset open; in reset the
       differential loop at the 0.45 V pin fails the 60 deg row at tt and ff too.
     - serious
     - None yet; documents give tt and ff as reset open.
     - ``stability_ia`` (pending).
