Logic too large for the flow's budget and too deep for the word clock
=====================================================================

We took the logic through the stock OpenROAD flow scripts on asap7 (``flow/config.mk``,
``flow/ermin_logic.sdc``, ``benches/flow.py``), with synthesis at the slow corner and the slow and
fast corners in every later step. The flow bench may take 0.92 of the tt lane deck's CPU time, which
was 35 CPU minutes in the clean-clone CI run of commit 45c95aa and 17.7 in that of commit 869ced5, on
a faster machine. The first runs below were on the working tree that became commit 869ced5, on neither
run's machine, so they meet the budget only roughly. The logic needed several times it, and its
sequencer missed the 2 ns word clock by a wide margin. The sections below follow the attempts in
order. The last routed run meets every flow row, and the flow bench is in ``signoff/ermin.toml``,
but its cost is still about six times its share.

Synthesis
---------

Every run below is the flow's synthesis with the kit's RVT Liberty at the slow corner, outside CI,
with runs of ours beside it. The first two ran on the RTL before the sequencer's arithmetic was
narrowed (below), the last two after it.

.. list-table:: Synthesis attempts
   :header-rows: 1

   * - Setting
     - Cells
     - Area at the slow corner (µm²)
     - CPU time
   * - Stock flow, area script, the stock Kogge-Stone adder map
     - not reached
     - not reached
     - Yosys's first abc ran 45 minutes on the flattened logic and was stopped
   * - ``SYNTH_ARGS = -noabc``, area script, Kogge-Stone map
     - 74,502
     - 8,310
     - 6.7 minutes
   * - ``-noabc``, speed script, Yosys's own adders and Booth multipliers
     - 58,701
     - 7,073
     - 5.5 minutes
   * - Yosys's abc, area script, Yosys's own adders and Booth multipliers (``SYNTH_OPERATIONS_ARGS = -booth``)
     - 44,172
     - 5,449
     - 2.0 minutes

The last row is the configuration. Of its 44,172 cells 4,551 are flip-flops, 3,399 on ``wclk`` and
144 on each of the eight byte clocks. Yosys's generic synthesis of the logic with its hierarchy kept
(``read_slang --keep-hierarchy`` and ``synth -booth`` on the RTL of commit 869ced5) puts 24,996 of
48,056 generic cells in the sequencer, 5,424 in the sixteen trim searches, 4,056 in the eight
gearboxes and 3,152 in the four vote counters.

Before these runs the sequencer's arithmetic was 32 bits wide wherever it used ``int``, and its
tracking step moved the common accumulator through fifteen unrolled compare-and-subtract stages.
The arithmetic is now 20 bits signed and the step is a shift and a limit. The logic bench gave the
same report to the last digit before and after (all 25 cases, ``python3 benches/logic/run.py`` on
the working tree against the clean-clone CI run of commit 45c95aa), and the sequencer went from
25,960 generic cells on commit 45c95aa to 24,996 (the same synthesis). The width was not the lever.

Placement and routing
---------------------

The run of the configured synthesis went on with placement and the clock tree built without timing
repair (``GPL_TIMING_DRIVEN = 0``, ``SKIP_CTS_REPAIR_TIMING = 1``), on four threads, outside CI.

.. list-table:: CPU time of the flow's steps, 44,172 cells
   :header-rows: 1

   * - Step
     - CPU seconds
   * - synthesis
     - 135
   * - floorplan, taps and power grid
     - 89
   * - global placement, resizing, detailed placement
     - 506
   * - clock tree
     - 292
   * - global route, of which 1,354 s finding pin access points
     - 1,665
   * - detailed route, finding the access points again before its first iteration
     - 1,445, then stopped
   * - detailed route on the access points of global routing, iteration 0 at 60% of its work
     - 2,583, then stopped

The first detailed route found the pin access points again for another 24 CPU minutes, so the router
now takes the points that global routing found (``-no_pin_access`` in ``DETAILED_ROUTE_ARGS``). Its
first iteration then still took 28 CPU minutes to reach half its work with 1,837 violations and 9.5 GB
of memory, and 43 to reach 60% with 3,758, and we stopped it. The flow up to global routing alone
took 45 CPU minutes, more than the 35 of the budget in the run of commit 45c95aa.

Timing
------

A copy of ``flow/timing.tcl`` that estimated parasitics from placement in place of reading the SPEF,
on the clock-tree database ``4_cts.odb`` of that run, one corner a session, gave a worst setup slack of −11,200 ps at the slow corner and −4,306 ps at the fast corner. The worst path
runs from the ``WINDOW_WORDS`` register through 175 cells of the sequencer's update into
``edge_second``, 13.1 ns at the slow corner against the 2 ns period. The sequencer works out every
lane's codes, sums, means and products in the one word clock after ``apply``, which the Verilator
bench cannot see. Hold was not repaired in this run and stood at −327 and −213 ps. The byte-clock
paths and the gearbox crossings met with 315 ps or more, but the constraints of that run gave the
deserialisers' bytes no input delay, since their patterns matched no port of the flattened netlist,
whose buses hold every lane's bits in one. The constraints now name each bit, and OpenSTA's
``check_setup`` on a Yosys netlist of the RTL of commit 869ced5 finds every clock, input delay and
endpoint set.

To see how much of the update misses, we synthesised the sequencer alone on commit 869ced5 with
Yosys (``synth -flatten -booth``, ``dfflibmap`` and ``abc -D 2000`` with the kit's RVT Liberty at the
slow corner) and timed the synthesised netlist, neither placed nor extracted, in OpenSTA with a 2 ns
``wclk``, zero input and output delays and no wires.
It came to 19,821 cells and 2,016 µm², and 856 of the 929 register inputs miss the period.

.. list-table:: Sequencer alone at the slow corner, no wires
   :header-rows: 1

   * - Registers
     - Worst setup slack (ps)
   * - ``edge_second`` and ``edge_first``
     - −7,988 and −7,744
   * - ``deskew_edge`` and ``deskew_data``, every lane
     - −7,713 and −7,709
   * - other state, whose names synthesis lost
     - −5,601
   * - ``eye_left`` and ``eye_right``, every lane
     - −4,930
   * - ``failed`` and ``flags``
     - −2,997 and −2,563
   * - ``offset_mean``
     - −2,489
   * - ``phase_trim``
     - −1,168
   * - ``lane_first`` and ``lane_second``
     - −553 and −574

Even the lane failures arrive after 4.9 ns, so splitting the update into two or three stages would
not meet the word clock. The update has to run as a sequence of short steps over the burst gap.

The update as a program
-----------------------

The sequencer's update now runs over the burst gap, one lane a word clock, and one trim search
visits the sixteen samplers (``doc/logic.rst``, section Training). The gearboxes hold six words with
Johnson-counter pointers, and the burst counters are only as wide as the sequencer reads them. In
our own count (Yosys with the slow RVT Liberty, ``synth -booth``, ``abc -D 2000``, hierarchy kept,
before placement) the logic went from 42,869 cells to 26,344 on the working tree that became commit
f44c534.

.. list-table:: Cells by module, our own count
   :header-rows: 1

   * - Module
     - Before
     - After
   * - sequencer
     - 20,063
     - 10,395
   * - trim searches
     - 4,656 (sixteen)
     - 596 (one, with its scheduler)
   * - gearboxes, four lanes
     - 5,808
     - 3,996
   * - PRBS checkers, four lanes
     - 2,872
     - 1,900
   * - vote counters, four lanes
     - 3,228
     - 3,132
   * - registers
     - 1,665
     - 1,654

Most of the sequencer's cells are its 1,279 flip-flops with their enables and about 150 adders and
comparators of 10 to 20 bits that its steps do not share. The plan's 12,000 cells for the whole
logic are not reached.

The flow as it ships, with its timing repair after placement and the clock tree and its hold repair
(``SETUP_SLACK_MARGIN`` 20 ps, ``HOLD_SLACK_MARGIN`` 30 ps), routed the logic of commit 5966919 on
four threads outside CI. It left no routing violation, and the sequencer's update missed the word
clock by 733 ps at the slow corner.

.. list-table:: Routed logic of commit 5966919, extracted parasitics
   :header-rows: 1

   * - Figure
     - Value
   * - cells after the flow's synthesis, and after repair
     - 31,235 and 33,324, of which 3,860 are flip-flops
   * - core area
     - 8,098 µm²
   * - router violations
     - 0
   * - worst setup and hold slack, slow corner
     - −733.4 ps and +82.9 ps
   * - worst setup and hold slack, fast corner
     - +137.1 ps and +26.5 ps
   * - CPU seconds: synthesis, floorplan, placement, clock tree, global route, detailed route, report
     - 57, 84, 295, 960, 1,032, 4,731, 114
   * - whole flow
     - about 7,300 CPU seconds and 41.5 minutes of wall time

The failing endpoints before the clock tree were all in the sequencer and the trim search: the hold
sum and deskews of the tracking pass, the lanes' distances and sums of FINE's end, the eye offsets'
sums, the widest span and the search's own state, 262 endpoints in the placed database of that
commit (OpenSTA with placement parasitics). The synthesised adders of the flow chain full-adder
cells, about 60 to 100 ps a bit at the slow corner, so a step with two adders in series already
fills the word clock. We then split the tracking pass into a decision and a move word, took the end
guard's bound and both moves beside its comparisons, gave the trim search its count a word later and
let every pass read one lane index, all with the same logic bench report. A placement of the
logic of commit a660434, which has all of these but the single lane index, still missed by 1,109 ps
before repair (the flow's own placement with the same configuration, OpenSTA with placement
parasitics), so the split alone does not close the update.

Registered lane reads and smaller blocks
----------------------------------------

We then reworked the sequencer, the lane blocks and the gearboxes, registers and trim control
apart, each change held against the logic bench of commit d79e77d (all 27 cases and the 10 ms tt
drift run on the tt and ff_cold parameters of one characterisation, model), which gave the same
report to the last digit and the same code trace. Every step of the sequencer now reads its lane
from registers loaded a word clock earlier, the scaled deskews and trims land a word after their
product, the tracking share is limited a word after its sum, and the end guard tests in a word of
its own. The lanes count votes on the arriving word, the aligner shifts in four stages with fewer
enables, and the register read-back and the trim control are one-hot. A signed read that the
rework exposed (``logic_signed_lane_read.rst``) changed the report, as its note says.

.. list-table:: Cells by module kind, our own count, before and after
   :header-rows: 1

   * - Module
     - Commit d79e77d
     - Commit 2129c58
   * - sequencer
     - 10,428 (1,273 flip-flops)
     - 11,155 (1,526 flip-flops)
   * - gearboxes, eight
     - 4,034
     - 3,678
   * - vote counters, four
     - 3,108
     - 2,508
   * - aligners, four
     - 2,192
     - 1,532
   * - PRBS checkers, four
     - 1,872
     - 1,908
   * - registers
     - 1,627
     - 1,456
   * - lane state machines, lane glue and LP filters
     - 2,147
     - 2,272
   * - trim control and its search
     - 884
     - 829
   * - whole logic
     - 26,405
     - 25,466

The sequencer grew, since its registered reads, kept votes and deferred writes added about 250
flip-flops, and the shared arithmetic units we tried saved 40 to 250 cells each. Most of its cells
are multiplexers spread over the steps' branches (about 6,600 bits before mapping) and about 1,700
bits of adders, so a sequencer near the plan's share needs a datapath drawn anew around one adder,
not a rework of the steps. In the lanes, counters, popcounts and the 32-bit error total hold about
1,900 cells a lane before any waste. Five gearbox words are the least that the crossing and 1.2
words of drift need, and we keep six since five leave under 0.3 word.

The flow as it ships then routed the logic of commit 2129c58 on four threads outside CI
(``python3 benches/flow.py``), and every flow row is met. The placement already met the word clock
by 10.9 ps, so the repairs after the clock tree and global routing had little to do. The commit
after it only rewrites two step choices and a lane read for Icarus, with the same logic bench
report.

.. list-table:: Routed logic of commit 2129c58, extracted parasitics
   :header-rows: 1

   * - Figure
     - Value
   * - cells after the flow's synthesis, and after repair
     - 27,662 and 29,731, of which 3,967 are flip-flops
   * - core area
     - 7,540 µm²
   * - router violations
     - 0
   * - worst setup and hold slack, slow corner
     - +99.2 ps and +81.0 ps
   * - worst setup and hold slack, fast corner
     - +138.1 ps and +27.1 ps
   * - CPU seconds: synthesis, floorplan, placement, clock tree, global route, detailed route, report
     - 72, 74, 420, 219, 964, 5,494, 132
   * - whole flow
     - 7,434 CPU seconds and 41 minutes of wall time

Detailed routing sets the cost. Its first pass left 8,012 violations, most of them M2 end-of-line
keep-outs and short spacings between cells, and took 31 CPU minutes. A run of the logic of commit
d79e77d at 35% utilisation and a placement density of 0.45 in place of 50% and 0.60 left 7,543 after
the same pass, so a larger core does not buy the time back.

What stays open
---------------

The flow bench is in sign-off from commit 2129c58 on, and its six rows are met. Its cost stays open
in ``signoff/pending`` (row ``flow-budget``). The flow takes about six times its share of 1.3 of the
tt lane deck, and the logic is about 2.5 times the plan's 12,000 cells. The cost follows the cell
count through detailed routing, so the lever is a sequencer drawn anew around one shared adder with
its operands in a small register file, and lane counters that the lanes share.
