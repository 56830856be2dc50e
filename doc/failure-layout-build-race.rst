Planted fault run on a layout that was never built
==================================================

In the CI run of the tree of commit e360083 (2026-12-26, clean clone, eight cores) the
planted fault regulator_sense_fixed was not caught: regulator_step read 0.0 mV at every
corner under the fault, where the CI run on commit 92541c8 had read 2.4 to 45.1 mV. The
fault's build, ``make layout`` on its patched copy, had printed from the kit's PCell
library ``FileNotFoundError: [Errno 2] No such file or directory:
'/tmp/rfcmim_code_pre.py'``, then ``drawing regulator bias_preamp latch trim`` and no
``wrote`` line, and still ended with status 0. So the fault ran without the layout that
its patch changes.

Cause: two faults, startup_cut and regulator_sense_fixed, build the layout at the same
moment in their own copies. The kit's PCell library writes each module that it
preprocesses into the temporary folder under a fixed name and removes it after loading,
so one build removed the other's file and that build's library failed to load. The
layout script then found no PCell and stopped with ``sys.exit`` and a message, which
KLayout ends with status 0 and prints nothing (shown on a script that does only that).
The earlier CI runs had built the two layouts at slightly different moments.

Fix: the layout script raises an error instead, which ends KLayout with status 1 and the
message; ``make layout`` removes the GDS before drawing, checks that it was written again,
and gives each build its own temporary folder (build/tmp), so that builds in two copies
no longer share the library's file. tests/test_layout_build.py draws without the kit's
library and requires a failing status and no GDS; the former script ended with status 0
there. Four builds started at once with the shared folder did not show the collision
again, so the race is shown only by the CI run's log.
