Logic flow
==========

The logic in ``rtl/`` is taken through the stock OpenROAD flow scripts of the kit (ORFS, platform asap7) to a routed database. ``make flow`` runs the flow's own Makefile on ``flow/config.mk`` and writes into ``build/flow`` (or the folder given by ``FLOW_DIR``) on two cores (``FLOW_CORES``). ``FLOW_GOAL`` (default ``finish``) names another target of the flow's Makefile, such as ``print-WC_NLDM_LIB_FILES``, which the bench uses to read the platform's Liberty lists. Nothing of ORFS is copied into the repository. Synthesis reads the SystemVerilog through the slang front end of Yosys.

The bench ``tayra/flow_bench.py`` (``python3 -m tayra.flow_bench``, folder from ``SIGNOFF_DIR``, default ``build/flow_bench``) empties its ``flow`` subfolder, runs ``make flow`` into it, and then times the final database (``6_final.odb`` with the flow's extracted ``6_final.spef``) in one openroad session for each corner through ``flow/corner_report.tcl``. It exits non-zero when the flow fails, when a report or one of its sections is missing, or when a line cannot be read.

Flow settings
-------------

=====================  ==============================================  ===============================================
Variable               Value                                           Reason
=====================  ==============================================  ===============================================
SYNTH_HDL_FRONTEND     slang                                           SystemVerilog as written
CORNER                 WC                                              synthesis on the slow Liberty
CORNERS                slow fast                                       repair at both corners, not only the default fast one
SLOW_LIB_FILES         ``$(WC_NLDM_LIB_FILES)``                        slow corner of the platform (SS, 0.63 V)
FAST_LIB_FILES         ``$(BC_NLDM_LIB_FILES)``                        fast corner of the platform (FF, 0.77 V)
HOLD_SLACK_MARGIN      20 (ps)                                         hold repaired beyond zero
CORE_UTILIZATION       30 %                                            detailed routing converges in few iterations
CORE_ASPECT_RATIO      1
CORE_MARGIN            2 um
PLACE_DENSITY          0.50
SKIP_LAST_GASP         1                                               shorter repair
=====================  ==============================================  ===============================================

Constraints
-----------

``flow/constraint.sdc`` is in the units of the ASAP7 Liberty (ps and fF). The same file is read by the flow and by the bench.

=================  ==============================================================================================
Item               Constraint
=================  ==============================================================================================
clk                2500 ps (400 MHz)
fb                 770 ps, the clamped ring maximum at ff (7.77 GHz in the range bench) divided by the least N of 6
clk and fb         asynchronous, with fb to clk (the Gray copy) bounded to one fb period and no hold check, and clk to fb false
derates            0.95 early and 1.05 late, on cells and on nets, at both corners
bus inputs, rst_n  against clk, 1000 ps max, 50 ps min
early              against clk, 150 ps max, 20 ps min (the sampler's clock-to-output after the reference edge)
analog outputs     ``bias_enable``, ``pump_enable``, ``band``, ``code``, ``divide``: 500 ps max, 0 ps min
host outputs       ``bus_read_data``, ``locked``, ``tracking``, ``lock_lost``, ``cal_failed``, ``gain_step``: 1000 ps max, 0 ps min
drive and load     every input from BUFx2_ASAP7_75t_R, 2 fF on every output
=================  ==============================================================================================

The feedback period is the highest rate that the counter must count. During the searches the oscillator can reach the top of band 15, and the ring's clamp bounds it. The bound on the crossing keeps the bits of the Gray copy within one feedback period of each other, so that a sample is off by one edge at most.

Figures
-------

The bench prints the lines below. Every figure comes from the routed netlist of the stock flow with the flow's extracted parasitics.

=================  =====  ==================================================================================
Figure             Unit   Measurement
=================  =====  ==================================================================================
route_violations          detailed-route violations of the final route (``detailedroute__route__drc_errors``)
setup_slack_ns     ns     worst setup slack over the slow and the fast corner, each loaded alone, with the derates
hold_slack_ns      ns     worst hold slack over both corners
power_mw           mW     total power at the typical Liberty (TT, 0.70 V), both clocks at 400 MHz
cells                     standard cells, without fill and tap cells
cell_area_um2      um^2   cell area
flow_minutes       min    time of ``make flow``
=================  =====  ==================================================================================

Power is taken with the feedback clock at the reference frequency, as in lock, and with OpenSTA's default activity on the inputs, propagated through the logic, because no simulated activity is read. The figure is an estimate of that kind, not of a particular sequence of states.

Results
-------

The figures below come from one run of ``SIGNOFF_DIR=/tmp/flow/bench build/venv/bin/python -m tayra.flow_bench`` from the repository's root, on the RTL of commit 0bcbeed with the flow files of this document, on two cores while other benches ran on the remaining cores. They are taken from the routed netlist of the stock flow with the flow's extracted parasitics. Slack is from the ASAP7 slow (SS, 0.63 V) and fast (FF, 0.77 V) Liberty, each loaded alone, with the derates of the constraints.

================  ==========  ==================================
Figure            Value       Corner
================  ==========  ==================================
route_violations  0           final detailed route
setup_slack_ns    0.0405      slow
hold_slack_ns     0.0251      fast (0.0390 at slow)
power_mw          0.299       typical, both clocks at 400 MHz
cells             2036        including 225 repair buffers
cell_area_um2     286         die 32.8 um by 32.8 um
flow_minutes      8.7         whole bench 9.4 min
================  ==========  ==================================

The worst setup path at slow is the feedback counter's increment into its Gray copy (``fb_count[0]`` to ``fb_gray[10]``) against the 770 ps feedback period. The worst path of the reference domain, into the integrator's ``code``, has 132 ps of slack at slow. The worst setup slack is the flow's own final figure too (40.5 ps in its ``6_report.json``), and its hold figure with both corners in one session was 25.6 ps against 25.1 ps here. Detailed routing took 308 s of the 8.7 minutes and met zero violations at its fourth iteration. A first run at 40 % utilization also routed clean and met timing in the flow's own final report (42.2 ps setup, 22.5 ps hold), but its detailed routing took 452 s and the whole flow 11.8 minutes, which left too little of the 15 minutes that the bench then had.

In the release run of commit 1f48b44 the flow had not finished after those 15 minutes, under the load of the other benches, so the bench's minutes are 30. In the clean-clone sign-off of commit 2ae3dfd (``.ci/run``) the bench printed the same figures as the table above, with the flow taking 15.5 minutes beside the other benches.

The power is 0.30 mW against the 1 mW that the architecture's power budget gives the logic.

Fault
-----

``tests/faults/flow_feedback_period_ns.patch`` writes the feedback period in ns (``set feedback_period 0.77``) in constraints that are in ps. The flow still completes, and the feedback counter and the bound on the Gray crossing are then timed against 0.77 ps. It is caught by the specification's row logic_setup. In one run on a copy of the repository with the patch applied (``SIGNOFF_DIR=/tmp/flow/fault build/venv/bin/python -m tayra.flow_bench``, run in the copy), the bench printed ``setup_slack_ns = -0.7175`` at slow, with ``route_violations = 0`` and ``hold_slack_ns = 0.0224``. The flow took 9.9 minutes and the whole bench 10.2 minutes on two cores.
