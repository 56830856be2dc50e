SAR control place and route
===========================

The SAR control (rtl/sar_ctrl.sv) is placed and routed by the stock OpenROAD flow
(ORFS, in ``$FLOW_HOME``) on its ihp-sg13g2 platform. The project adds only the
design's configuration (flow/config.mk), its constraints (flow/sar_ctrl.sdc), a
report step that the flow runs at its end (flow/corner_reports.tcl) and the script
flow/run.sh, which runs the flow and prints three figures. The ``flow`` bench of
signoff/sar10.toml runs that script and holds the figures to the specification's
rows flow_violations, flow_setup_slack and flow_hold_slack.

Running the flow
----------------

You run the flow in a folder of your choice, or through signoff::

    bash flow/run.sh FOLDER
    signoff sim signoff/sar10.toml flow --out OUT -j 2

Under signoff the script runs in ``$SIGNOFF_DIR``. It needs ``$FLOW_HOME``,
``$PDK_ROOT``, make, Yosys, OpenROAD and KLayout, and stops with an error when one
of them is missing. The folder must lie outside the source tree (build/ is
allowed), and any earlier run of the design in it is deleted first. The flow runs
on two cores (``NUM_CORES=2``) and takes about 3.5 minutes. Its whole output goes
to flow.log in the folder, and its reports to
reports/ihp-sg13g2/sar_ctrl/base/.

The script then reads two reports of the run and prints these figures:

=================== ==========================================================
Figure              Source
=================== ==========================================================
route_violations    entries in 5_route_drc.rpt, the detailed router's final
                    violation report (an empty file means none)
setup_slack_ns      worst setup slack of the slow and fast corners, from
                    6_finish_corners.rpt
hold_slack_ns       worst hold slack of the slow and fast corners, from the
                    same report
=================== ==========================================================

The stock final report gives only the worst slack over all corners, so
flow/corner_reports.tcl runs after it (``POST_FINAL_REPORT_TCL``) and writes the
slack of each corner to 6_finish_corners.rpt, with the routed layout's parasitics
from OpenRCX loaded. The script exits non-zero when the flow fails, when either
report is missing, or when a line of it cannot be read or a corner is absent. The
reading is done by flow/figures.py, which tests/test_flow.py covers.

Flow settings
-------------

======================= ===================== =============================================
Setting                 Value                 Reason
======================= ===================== =============================================
CORNERS                 slow fast             the flow repairs only the corners it is given
SLOW_LIB_FILES          kit's slow Liberty    sg13g2_stdcell_slow_1p08V_125C.lib from
                                              ``$PDK_ROOT``
FAST_LIB_FILES          kit's fast Liberty    sg13g2_stdcell_fast_1p32V_m40C.lib from
                                              ``$PDK_ROOT``
HOLD_SLACK_MARGIN       0.1 ns                hold repair aims above zero at both corners
CORE_UTILIZATION        35 %                  a small square die, 145 x 145 µm
PLACE_DENSITY           0.6                   short routes without congestion
CTS_CLUSTER_SIZE        8                     the Liberty fanout limit of 8 holds on the
                                              clock tree too
CTS_BUF_DISTANCE        100 µm                keeps the root within the same limit
FILL_CELLS              fill_1 and fill_2     no decap cells in the fill
SYNTH_HDL_FRONTEND      slang                 reads the SystemVerilog as written
======================= ===================== =============================================

The platform carries its own copy of the standard-cell Liberty (revision 0.1.3),
whose tables differ from the kit's (revision 0.1.4). The flow reads the kit's files
for synthesis and for both corners, so that its timing and the table of output
edges below come from the same views.

Constraints
-----------

The control runs from the 12 MHz conversion clock. It steps on falling edges, and
one register (started) takes the rising edge that starts tracking, so most paths
inside the block have a full cycle and the paths between the two edges have half a
cycle (41.7 ns).

======================= ========================================================
Item                    Constraint
======================= ========================================================
clk                     83.333 ns period, 0.1 ns uncertainty, 0.5 ns input edge
Derate                  0.95 early and 1.05 late, on cells and on nets
cmp                     arrives 0 to 35 ns after the rising edge, 0.5 ns edge
rst_n                   release not timed (false path)
Every output            50 fF load, settles within 3 ns of the edge that
                        launches it and changes no earlier than that edge
======================= ========================================================

The latch evaluates on the rising edge and the control registers its decision
on the falling edge half a cycle later, so cmp is timed from the rising edge. The
35 ns leave the latch most of that half cycle to resolve an input near its
threshold.

The release of rst_n needs no timing. While started is low, every falling-edge
register loads its own reset value, so only started can see the release near its
edge, and it then has half a cycle to settle before any falling-edge register
reads it.

Every output drives an analog input of the macro. The budgets count from the clk
pin, not from the control's clock tree, because the latch clock and the sampler's
phases branch off clk ahead of that tree. The delay of the tree is therefore part
of each output's 3 ns. The budget is set as an output delay of 38.667 ns (half a
cycle less 3 ns) against both edges of clk, so that a path from either edge must
arrive within 3 ns. The minimum output delay of 0 keeps every output from
changing before its own edge. The 50 fF load stands for the gates of the MSB
predriver and about 250 µm of wire to the arrays.

Results
-------

The last run was made with::

    signoff sim signoff/sar10.toml flow --out OUT -j 2

where OUT was a scratch folder. Its figures come from the routed layout with
parasitics extracted by OpenRCX:

=================== ========= ===================================================
Figure              Value     Worst path
=================== ========= ===================================================
route_violations    0
setup_slack_ns      1.3711    slow corner, from started to the output track
hold_slack_ns       0.0979    fast corner, code[6] through its own feedback mux
=================== ========= ===================================================

The setup slack at the fast corner is 2.2307 ns and the hold slack at the slow
corner 0.3810 ns. The report step also writes the latest and the earliest path of
every port to 6_ports.rpt. The decision path from cmp keeps 5.5603 ns of setup
slack at the slow corner. At that corner every output changes at most 1.529 ns
after its clock edge at the clk pin (track), and at the fast corner the earliest
output (valid) changes 0.444 ns after it. check_antennas found no violation after
routing.

The routed block holds 47 flip-flops (46 on the falling edge) and 313 other cells,
among them 47 clock inverters and 74 buffers that the flow inserted for ports,
fanout and hold. The cells take 5113 µm², 44 % of the core.

Output edges
------------

Every output port is driven by an sg13g2_buf_1 that the flow placed at the port.
The table gives, for the routed design of the last run, each pin's load (the 50 fF
of the constraints and the extracted wire) and the output transition of its
driver from the kit's Liberty at that load. The converter testbenches take the
edges of their digital inputs from this table.

========== ============= ========= ========= ========= ========= =========
Port       Cell          Load      Slow      Slow      Fast      Fast
                         (fF)      rise (ns) fall (ns) rise (ns) fall (ns)
========== ============= ========= ========= ========= ========= =========
preset     sg13g2_buf_1  52.1      0.337     0.272     0.140     0.112
track      sg13g2_buf_1  52.1      0.338     0.272     0.140     0.112
eval       sg13g2_buf_1  52.0      0.337     0.271     0.140     0.112
dac_p[9]   sg13g2_buf_1  51.7      0.335     0.270     0.139     0.112
dac_p[8]   sg13g2_buf_1  56.0      0.360     0.289     0.148     0.119
dac_p[7]   sg13g2_buf_1  52.1      0.337     0.271     0.139     0.111
dac_p[6]   sg13g2_buf_1  55.4      0.357     0.287     0.148     0.119
dac_p[5]   sg13g2_buf_1  53.0      0.343     0.276     0.142     0.114
dac_p[4]   sg13g2_buf_1  53.8      0.346     0.278     0.142     0.114
dac_p[3]   sg13g2_buf_1  55.0      0.355     0.285     0.147     0.118
dac_p[2]   sg13g2_buf_1  53.4      0.344     0.277     0.142     0.113
dac_p[1]   sg13g2_buf_1  56.0      0.361     0.291     0.150     0.120
dac_p[0]   sg13g2_buf_1  52.1      0.338     0.272     0.140     0.112
dac_n[9]   sg13g2_buf_1  51.7      0.335     0.270     0.139     0.111
dac_n[8]   sg13g2_buf_1  53.0      0.339     0.272     0.139     0.111
dac_n[7]   sg13g2_buf_1  52.3      0.338     0.272     0.140     0.112
dac_n[6]   sg13g2_buf_1  51.8      0.335     0.270     0.139     0.112
dac_n[5]   sg13g2_buf_1  51.9      0.336     0.271     0.139     0.112
dac_n[4]   sg13g2_buf_1  53.2      0.344     0.277     0.142     0.114
dac_n[3]   sg13g2_buf_1  51.8      0.335     0.270     0.139     0.112
dac_n[2]   sg13g2_buf_1  52.3      0.337     0.271     0.139     0.111
dac_n[1]   sg13g2_buf_1  52.1      0.338     0.273     0.141     0.114
dac_n[0]   sg13g2_buf_1  51.7      0.335     0.270     0.139     0.111
code[9]    sg13g2_buf_1  52.9      0.341     0.275     0.141     0.113
code[8]    sg13g2_buf_1  51.6      0.333     0.268     0.138     0.110
code[7]    sg13g2_buf_1  51.9      0.335     0.270     0.138     0.111
code[6]    sg13g2_buf_1  52.3      0.337     0.271     0.139     0.111
code[5]    sg13g2_buf_1  51.7      0.334     0.269     0.138     0.111
code[4]    sg13g2_buf_1  51.6      0.333     0.268     0.138     0.110
code[3]    sg13g2_buf_1  52.0      0.336     0.270     0.139     0.111
code[2]    sg13g2_buf_1  52.1      0.336     0.271     0.139     0.111
code[1]    sg13g2_buf_1  52.1      0.339     0.273     0.141     0.114
code[0]    sg13g2_buf_1  51.9      0.338     0.272     0.141     0.113
valid      sg13g2_buf_1  52.0      0.337     0.271     0.140     0.112
========== ============= ========= ========= ========= ========= =========

The transitions are the ``rise_transition`` and ``fall_transition`` tables of
sg13g2_buf_1, pin X, arc from pin A (template TIMING_DELAY_7x7ds1), in the kit's
``$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib``
(slow corner, 1.08 V, 125 °C) and ``sg13g2_stdcell_fast_1p32V_m40C.lib`` in the same
folder (fast corner, 1.32 V, −40 °C). Every load lies between the index_2 entries
0.039 and 0.0648 pF, where the slow rise transition goes from 0.257 to 0.418 ns, and
every input transition lies between the index_1 entries 0.0186 and 0.174 ns, over
which these tables change by less than 2 ps. The values are OpenSTA's
interpolation of the tables (``report_dcalc``) at the effective capacitance of each
pin, which lies within 1 fF of the load given. The table was copied from the
load and the table look-up of every output at both corners in
reports/ihp-sg13g2/sar_ctrl/base/6_ports.rpt of that run.

Limitations
-----------

- Only the slow and fast corners are timed. The typical Liberty is used for
  synthesis alone.
- The output load and the cmp arrival are estimates, because the macro around the
  control is not drawn.
- The flow's own DRC and LVS steps are not run. Its ``make lvs`` fails as installed.
