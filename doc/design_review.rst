=============
Design review
=============

Ovela is a library of sense-amplifier flip-flops for the IHP SG13G2 PDK, drawn
to abut sg13g2_stdcell. It contains a conventional SAFF (ovela_saff_1), the
data-dependent DD-SAFF (ovela_ddsaff_1), the pulse-gated PGDD-FF
(ovela_pgddff_1) with its shared pulse generator (ovela_pgen_1), and a 16-bit
counter that shows where the new cells save power. The circuits follow
"Data-Dependant Sense-Amplifier Flip-Flop for Low Power Applications". This
page tracks the failing cases raised against the plan ("Ovela architecture")
by "Design review of the Ovela plan". For each case you can see what the
design does about it and which test, bench or run shows that the fix holds.

Today all four cells are drawn by Magic Tcl scripts, and
``signoff run signoff/ovela.toml`` checks their DRC, LVS, abutment,
extraction and LEF. ovela_saff_1 and ovela_ddsaff_1 are characterised at four
corners by ``char/char.tcl``, and sign-off checks their logic, Liberty and
arcs. The Liberty and Verilog of ovela_pgen_1 and ovela_pgddff_1 are not
written yet. The counter's saff, kit and dd builds are placed and routed. The
proving, retention, pulse, activity and capture benches run on the extracted
cells, and the PGDD-FF is not yet in the activity and capture benches.
Where the covering test comes with later work, the state column says so and
names the row of the sign-off pending list that stands for it. A pending row
is dropped when its item passes.

Findings of the plan review
===========================

The findings are numbered as in the plan review. Severity is given as the
review gives it.

.. list-table::
   :header-rows: 1
   :widths: 4 14 24 8 22 14 20

   * - Ref
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - R1
     - The paper's DD-SAFF evaluates late
     - In the counter at 0x00FE, D8 equals Q8 at the edge, so bit 8 stays
       armed while CLK is high. The carry from the low bits raises D8 in the
       same high phase, bit 8 sets and the count reads 0x01FF.
     - serious
     - N1 and N2 are NOR gates with a CLK-gated PMOS in series in the
       pull-up, so they can only fall while CLK is high. There is no
       delay-chain window.
     - Proving bench (capture errors and held crossings) and the counter's
       count check, which reads the count after every edge from a start
       below a carry.
     - ovela_ddsaff_1 is built with this gating. Its hold is also searched
       with D equal to Q and moving just after the edge, the hazard at the
       edge itself; in the characterisation of the commit that adds the cell
       the capturing hold was the larger at every point of all four corners.
       The dd counter build passes the gate-level count check of
       ``tests/counter.tcl`` through the carry into every high bit, which
       checks its logic only. At transistor level the proving deck
       ``benches/proving_ddsaff.sp`` counts 0 crossings of S and R while D is held
       and 0 wrong captures while D toggles, at all nine corners. The late
       evaluation inside the counter is open under
       ``parts:measure:counter_power``.
   * - R2
     - A delay-chain window uses up the energy saving
     - A short CLKD window leaves the DD-SAFF below the 25% saving at
       activity 1/10 and fails to capture at 0.8 V. A window long enough to
       capture draws more energy than the SAFF.
     - serious
     - The clocked NOR gating of R1 replaces CLKD, so no chain toggles with
       the clock.
     - Activity bench and the saving rows, which count the clock driver's
       charge.
     - ovela_ddsaff_1 has no chain (``cells/ovela_ddsaff_1/ovela_ddsaff_1.tcl``).
       As first drawn (commit 7e6adda) it saved only 5.7% and 1.4%, because
       of its 10.0 fF clock pin. It was resized and redrawn with every
       clocked device at 0.30 um and the clocked gates beside the tail
       (``doc/ddsaff_sizing.md``). In the CI run of a clean clone of commit
       411ae3e the activity bench (``benches/activity.sp``) measured its
       saving against ovela_saff_1 at activity 1/10 as 30.1% at tt_1p20V_25C
       and 26.9% at tt_0p80V_25C, so the 25% row passes at both corners. The
       study's aim of 40% is not met.
   * - R3
     - A slow CLK edge closes a short window before evaluation
     - A window opens when CLK crosses VDD/2, but evaluation starts only when
       the precharge PMOS turns off near 70% of VDD. With a slow CLK edge
       inside the kit's slew index, S stays above VDD/2 and the cell does not
       capture.
     - serious
     - There is no window (R1). Every flip-flop and the pulse generator state
       max_transition on CLK.
     - Capture bench at the largest stated CLK slew at every corner.
     - ovela_ddsaff_1 has no window. Both built cells state max_transition
       on CLK (2.5074 ns) in their Liberty, which signoff's liberty check
       reads. The capture bench (``benches/capture.sp``) runs both cells with
       D and CLK slews of 2.5074 ns at the Liberty's setup and hold at every
       corner. In the CI run of a clean clone of commit 411ae3e every
       capture of ovela_saff_1 succeeded, and so did every
       capture of ovela_ddsaff_1 at the four Liberty corners and
       ss_0p80V_125C, and in all 30 mismatch samples at tt_1p20V_25C. At
       sf_1p08V_125C, fs_1p32V_m40C, ss_0p80V_m40C and sf_0p80V_m40C, which
       have no Liberty, it misses one or two captures at the values of the
       Liberty at the same supply (listed miss
       ``tests:capture_ddsaff_every_corner``). The PGDD-FF's row is open
       under ``ovela:spec:pgddff_constraint_errors*``.
   * - R4
     - The pulse through a transmission gate loses height and width
     - With eight loads and a slow CLK edge, P peaks well below VDD. With
       45 fF of routed wire at ff -40 °C it stays above VDD/2 for less time
       than the stack needs, and the clock tree charges the whole P net
       through the gate, which no pin capacitance describes.
     - serious
     - P comes from a restoring output stage sized for a stated
       max_capacitance (eight P pins plus 45 fF). CLK states max_transition
       and min_pulse_width for both phases.
     - Pulse bench at one load and at eight loads plus wire, each at the
       sharpest and the largest CLK slew. A project check compares the routed
       P net with max_capacitance.
     - P comes from a NAND of CLK and CLKDB followed by an inverter of
       2.40 µm and 3.36 µm. The pulse bench runs ovela_pgen_1 with one
       ovela_pgddff_1 and with eight behind 45 fF of wire, at both CLK
       slews and all nine corners. In a ``signoff run signoff/ovela.toml`` outside CI on the cells and benches of commit 75b0f96, every capture was right,
       and P's lowest peak with eight loads was 0.805 V at sf_0p80V_m40C
       and 1.208 V at tt_1p20V_25C, the rails within 1%. The check of the
       routed P net against max_capacitance comes with the pgdd build and
       is open under ``parts:block:counter_pgdd``.
   * - R5
     - STA cannot see the pulse hold race
     - A SAFF on CLK feeds a PGDD-FF on P through logic shorter than the
       pulse. With a plain positive-unate CLK to P arc, OpenSTA times the end
       of the pulse from the falling edge of CLK and reports hold met while
       the true slack is negative.
     - serious
     - P has two arcs from CLK rising, a positive-unate combinational_rise
       and a negative-unate combinational_fall. P has no function and the
       cell is dont_use in synthesis.
     - A project OpenSTA test on two flip-flops that must fail on the short
       path, and the counter's count check.
     - Not built yet. The arcs come with the pulse generator's Liberty
       (open under ``ovela:liberty:ovela_pgen_1/*``), and the OpenSTA test
       and the count check with the pgdd build (open under
       ``parts:block:counter_pgdd`` and ``parts:measure:counter_power``).
   * - R6
     - Cold 0.8 V corners are missing
     - Below about 1 V the devices are slowest when cold. A design that
       captures at ss 0.8 V 125 °C can fail at sf 0.8 V and -40 °C, and the
       first corner list had no cold 0.8 V corner.
     - serious
     - ss_0p80V_m40C and sf_0p80V_m40C are locked corners. The keeper and
       the pulse chain are sized there.
     - Every capture, proving and pulse row.
     - Both corners are in the locked specification. The proving and pulse
       benches run at both, and their rows for all three flip-flops pass
       there. The pulse chain was sized at the cold 0.8 V corners: on the
       extracted cells, ``signoff sim`` of the pulse bench (outside CI) lost
       a first capture after power-up at ss_0p80V_m40C with eight loads
       until the chain's second stage was weakened, and in a ``signoff run signoff/ovela.toml`` outside CI on the cells and benches of commit 75b0f96 the end of P came 477.7 ps after the
       latch's flip there and 480.1 ps at sf_0p80V_m40C. The capture
       bench's rows for the PGDD-FF are open under
       ``ovela:spec:pgddff_constraint_errors*`` and
       ``ovela:spec:pgddff_pulse_margin*``.
   * - R7
     - Failed measurements and unbracketed searches pass silently
     - A ``meas`` that never triggers prints "failed" while ngspice exits 0.
       A bisection bracket chosen at 1.2 V misses the answer at 0.8 V and
       converges to its edge. A correct DD-SAFF has no S crossing, so a
       crossing measurement fails exactly when the cell is right.
     - moderate
     - The characteriser requires every measurement, stops on a non-zero
       exit or an error line, and simulates both bracket ends before
       narrowing the bracket. Counts come from a post script that prints 0
       when nothing happens, beside the lowest S and R reached.
     - Characteriser tests for a measurement that cannot trigger, a bracket
       that excludes the answer, a truncated log and a killed run.
     - The characteriser part is built: ``tests/char.tcl`` runs a measurement
       that never triggers, a truncated log, a killed run, crossings just
       past either end of the bracket, a response that never captures and
       a garbled measurement in the middle of a search, and each must stop
       the run. The proving bench counts crossings in its post script
       ``benches/proving.tcl``, which prints 0 when nothing crosses.
       ``tests/proving.tcl`` gives it a waveform with no crossing, a dip just
       past VDD/2 and one just short of it, and a missing, a truncated and a
       garbled file, which must stop it. The same bench counts 0 crossings
       for ovela_pgddff_1 at all nine corners. The pulse bench's widths and
       margins also come from a post script, ``benches/pulse.tcl``, which
       prints a width of 0 where no pulse crosses VDD/2 and is tested in
       ``tests/pulse.tcl``.
   * - R8
     - 0 errors in 30 samples cannot show a low failure rate
     - A cell that fails 2% of captures passes a 30-sample, zero-error row
       more than half the time, and the thinnest margins lie at corners where
       no samples run.
     - moderate
     - Continuous margins are bound at three sigma beside the error rows.
       For the DD-SAFF this is the latch threshold less the level S settles
       to against its keeper, and for the PGDD-FF the end of the pulse less
       the flip of the NAND latch.
     - Keeper and pulse margin rows of the capture bench.
     - The capture bench measures the DD-SAFF's margin and sign-off bounds
       it over 30 mismatch samples at tt_1p20V_25C. In the CI run of a clean
       clone of commit 411ae3e: mean 571.4 mV, standard
       deviation 6.9 mV, three-sigma low end 550.8 mV. The nominal margin is
       237.9 mV at ss_0p80V_m40C and 328.4 mV at sf_0p80V_m40C, the keeper's
       worst race. A DC analysis in ``tests/capture.tcl`` gives 581.2 mV
       against the bench's 569.5 mV at tt_1p20V_25C in the same run. The
       PGDD-FF's margin, the end of P less the flip of the latch, is printed
       for the nominal cells at every corner by the pulse bench. In
       a ``signoff run signoff/ovela.toml`` outside CI on the cells and benches of commit 75b0f96 its least was 334.1 ps, at ff_1p32V_m40C with eight
       loads. Its bound at three sigma over mismatch needs the capture
       bench and is open under ``ovela:spec:pgddff_pulse_margin*``.
   * - R9
     - Splits below bit 8 overload one pulse generator
     - A split at bit 4 puts twelve PGDD-FFs on one ovela_pgen_1, beyond its
       stated fan-out and every bench, so the split study runs on an
       unchecked pulse.
     - moderate
     - One pulse generator drives each group of at most eight flip-flops.
     - Counter split study.
     - ovela_pgen_1 is drawn, and the pulse bench proves it with eight
       loads and 45 fF of wire, the fan-out that its max_capacitance will
       state. The split study is not built yet and is open under
       ``parts:measure:counter_split_study``.
   * - R10
     - CI time: characterisation and benches need several times their wall
       budget
     - On the kit's grids (7×7 delay, 4×4 constraints), characterising four
       cells and the reference at four corners, and running the benches
       inside ``signoff run``, takes several times the wall budget of their
       stages on 8 workers and far longer on 2 cores.
     - serious
     - The budget is kept in CPU time (130 CPU-minutes). Tables are 5×5 and
       3×3, rise and fall share a run where they can, and the kit reference
       runs at tt_1p20V_25C in CI (``make reference`` runs all four
       corners). Counts are fixed in the sources and never chosen from the
       clock. The 2-core case stays a stated risk.
     - Stage CPU and wall times printed by the CI script.
     - In the CI run of commit 875a9e5, ovela_saff_1 at four corners took
       466.7 s of CPU time (906.6 s in the run of 83f7bfe, before the setup
       and hold search), the reference 197.0 s, and the counter flows
       684.6 s. Two later runs of the same decks printed 458.7 s and
       417.8 s for ovela_saff_1; the machine's speed moved that much. Four cells and the reference at the current cost per cell
       would still exceed 30 CPU-minutes of characterisation; the README
       gives the figures of both runs. The CI run of commit 7e0480a, with
       eight workers and the counter flows beside the characterisation,
       took 1823 s of CPU time to characterise both cells at four corners
       and the reference, 2798 s of ngspice time in the four benches, and
       1582 s of wall time in all.
   * - R11
     - A pulse long enough for 0.8 V outlasts the counter's carry path at
       1.2 V
     - A chain long enough to capture at tt 0.8 V keeps P high at tt 1.2 V
       for longer than the path from CLK through bit 0, the carry gates and
       the XOR to D8. From 0x00FE bit 8 then sets early.
     - serious
     - The chain is sized at tt_0p80V_25C with eight loads and wire, behind
       the restoring output of R4. The pgdd build repairs hold against the
       end of P at the slow and fast corners and reports the cost. At 0.8 V
       the counter's count check is the proof.
     - Routed timing report of the pgdd build and the counter's count check.
     - The chain was sized with eight loads and wire at tt_0p80V_25C and
       the cold 0.8 V corners. It gives a wider pulse than the review's
       0.35 ns at 1.2 V: in a ``signoff run signoff/ovela.toml`` outside CI on the cells and benches of commit 75b0f96 the widest pulse was 763.6 ps at
       tt_1p20V_25C and 496.0 ps at ff_1p32V_m40C (559.5 ps at
       fs_1p32V_m40C). D of a PGDD-FF must stay still from the CLK edge
       until P has fallen, the delay of P plus its width, so a shorter path
       from CLK to D must be repaired in the block. The hold repair of the
       pgdd build and its report are open under
       ``parts:block:counter_pgdd`` and ``parts:measure:counter_power``.
   * - R12
     - The PGDD-FF's saving depends on leaving the clock charge out
     - At activity 1/10 with eight PGDD-FFs on one generator, the saving
       against the SAFF clears its floor when only VDD is counted but falls
       below 25% once the charge of every clock input is counted.
     - serious
     - The activity bench drives every clock input from one fixed kit
       buffer on its own measured supply and counts that charge. Both saving
       floors are 25%.
     - Activity bench and the saving rows.
     - The activity bench drives every CLK and D input through its own
       sg13g2_buf_2 on a measured supply and takes off the energy of an
       unloaded buffer, so the pin charge is counted (README, Activity
       bench). The DD-SAFF's row is open under
       ``ovela:spec:ddsaff_saving_a10*`` (see R2), and the PGDD-FF's under
       ``ovela:spec:pgddff_saving_a10*``.
   * - R13
     - The DD-SAFF does not fit its site goal with a delay-chain window
     - At the kit's 0.85 site per transistor, a DD-SAFF with a two-inverter
       chain fills its 35 sites with no margin, and a chain long enough for
       0.8 V needs about 42.
     - moderate
     - There is no chain (R1), and every floor plan is counted in sites
       before it is drawn. The pulse generator's chain must fit its 16
       sites.
     - Area goals.
     - For ovela_saff_1 this is shown by its 22-site layout and the area of
       39.917 µm² (22 sites of 0.48 µm by 3.78 µm) from
       ``signoff run signoff/ovela.toml``. ovela_ddsaff_1 was counted in
       sites before it was drawn, first at 34 sites (61.69 µm²), and
       redrawn at 32 sites: it measures 58.06 µm² against 63.50 µm² in the
       sign-off of the CI run of commit 411ae3e. ovela_pgen_1 was counted at
       15 sites with its three-stage chain and measures 27.22 µm² against
       29.03 µm², and ovela_pgddff_1 at 23 sites, 41.73 µm² against
       52.62 µm² (a ``signoff run signoff/ovela.toml`` outside CI on the cells and benches of commit 75b0f96).
   * - R14
     - The counter's second power estimate leaves out the clock tree and
       wires
     - For the all-SAFF build, a sum of per-flip-flop energies with an ideal
       clock leaves out the clock-pin charge and the clock wire of the routed
       netlist, so it comes out well over 15% low.
     - moderate
     - The second estimate adds each extracted net's toggle count times its
       capacitance and VDD squared (the clock twice a cycle, P once) and the
       clock buffers to the flip-flop energies.
     - Counter power agreement within 15%.
     - Not built yet. Open under ``parts:measure:counter_power``.
   * - R16
     - One bench deck a cell leaves locked rows without their bench
     - With every bench split into one deck a cell, the locked rows that
       name retention, activity, pulse and capture figures lose their
       bench, and sign-off fails a row whose bench is missing.
     - serious
     - Only the proving bench is split, into proving_saff, proving_ddsaff
       and proving_pgddff, the names that the locked proving rows give.
       Every other bench keeps its locked name.
     - Sign-off's spec check on every row, and the re-run of the N1 fault.
     - Built. In the CI run of a clean clone of commit e5c214b each locked
       proving row was judged from its own deck at all nine corners, and
       the N1 fault re-ran proving_ddsaff alone, which counted 128
       crossings at every corner.

Cases from the second review
============================

A second review of the plan adds two cases. It rests on the plan and the
specification alone, and neither case has been simulated. Both concern parts
that are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 14 12 44 30

   * - Case
     - Part
     - Failing case and rule
     - State
   * - Case 1. DD-SAFF hold leaves out the edge where D equals Q
     - ovela_ddsaff_1, its Liberty hold and the capture bench
     - Q and D are both 0 while CLK rises at its largest slew, and D rises
       just after CLK passes VDD/2. The series clock PMOS of N1 conducts
       until CLK nears VDD - \|Vtp\| while the tail is already on, so N1
       rises, S falls and Q becomes 1 where it should stay 0. The window
       widens with clock slew. A capturing edge needs D only until the latch
       flips, so the hold measured on it can be much shorter, and the 5%
       clock-to-Q criterion cannot apply where Q must not move. The Liberty
       hold would then be too short, and hold repair relies on it.

       Rule: characterise the DD-SAFF's hold also with D equal to Q at the
       edge and D moving afterwards, and require that Q does not change.
       State the larger of the two holds at each slew, and run both cases in
       the capture bench.
     - The characteriser searches this hold at every slew pair of every
       corner (``char/constraint.tcl``), with the stand-in cases of
       ``tests/char.tcl`` for both orders of the two values. In the
       characterisation of commit 411ae3e, the capturing hold was the larger at all nine points of both hold tables
       at all four corners, so the stated holds are the capturing ones. The
       capture bench runs both cases at the largest slew (its edges 6 and 8
       leave D equal to Q and move it at the stated hold). In the CI run of
       a clean clone of commit 411ae3e, Q stayed put in both at every corner
       and in every sample at tt_1p20V_25C.
   * - Case 2. The counter's 0.8 V check never carries into the upper high bits
     - Counter, pgdd build, and its count check at 0.8 V
     - With the split at bit 8, hold is repaired only at the 1.08 V and
       1.32 V corners, and at 0.8 V the power bench's count check is the
       only proof. That run goes from 0x00F0 across 0x0100, so bit 8 is the
       only high bit whose D ever differs from Q. If bit 12 has a carry path
       shorter than the pulse at 0.8 V, its D rises on the step from 0x0FFE
       to 0x0FFF while P is still high. Bit 12 sets early and the count
       reads 0x1FFF, a state the run never reaches.

       Rule: at 0.8 V, add short count checks that start at 2\ :sup:`k` - 2
       for every high bit k and run through the carry into that bit. Keep
       the existing run for power.
     - Not built yet. Open under ``tests:counter_0p8v_high_bit_carries``.

Characterisation findings
-------------------------

The first characterisation of the extracted ovela_saff_1 found three
problems. Each is fixed in the design or in the characteriser. The
figures below come from the decks that ``char/char.tcl`` wrote and from
copies of them run again with other simulator settings. The bridge was
seen on the layout of commit 216c380, the other two on the layout with
the series bridge that commit 257c637 holds. The decks are build output
and are not committed.

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - Finding
     - What was seen
     - Fix
   * - The bridge between X and Y was too strong
     - With MN6 at 0.55 um, as wide as the input pair, X and Y acted as one
       node and the input pair lost most of its differential. The charge
       that the D and DB edges couple onto X and Y then decided the race. At
       tt 1.2 V the cell captured 0 as 1 when D fell 1 to 2 ns before the
       clock edge.
     - The bridge is two 0.55 um devices in series (MN6A, MN6B). The cell
       stays 22 sites wide, because the two output buffers now share one
       strip.
   * - Long time steps along a slow clock edge decided the sense amplifier wrongly
     - With a 2.5 ns CLK slew and time steps of up to 0.8 ns, ngspice let R
       fall where D had been 1 for many cycles. With steps of 80 ps the same
       deck captured correctly.
     - The characteriser cuts every slow edge near a measured clock edge
       into straight pieces, each a breakpoint, no longer than half of the
       probe's clock-to-Q plus output edge in the setup and hold decks and
       a quarter of it in the delay decks. D edges need it too: with the
       test D edges of the setup and hold search left whole, a hold test of
       the extracted cell at tt_0p80V_25C (D slew 0.51636 ns, sharp clock)
       read 2% less push-out than with them cut (decks written for this
       comparison outside CI before commit 875a9e5, not kept). Note that the margin of the
       sense amplifier at the slowest clock edge is small, and the capture
       bench must run there.
   * - Leakage read from a transient had not settled
     - 100 ns after a state change the supply current still fell, and at tt
       0.8 V one state read 953 pW against 110 pW at its operating point.
     - Leakage is the supply current at an operating point of each state,
       started from the nodes a transient left in it.

Findings on the drawn cells
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - Finding
     - What was seen
     - Fix
   * - Two README rules were too narrow
     - A fast supply ramp leaves the data-dependent latch balanced, losing
       first edges at cold 0.8 V. A PGDD-FF's D must hold until P falls,
       its delay plus its width.
     - Both rules corrected in the README.
