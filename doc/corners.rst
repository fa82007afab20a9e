Corners
=======

The kit ships 16 hd corners besides its ccsnoise files, and ``dalint qa`` characterises any list of them in one
run. Each corner keeps its own header, model section, fragments, library, reports and pending rows, exactly as a
one-corner run does, and only the pool is shared.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - process
     - corners
   * - tt
     - ``tt_025C_1v80``, ``tt_100C_1v80``
   * - ss
     - ``ss_100C_1v40``, ``ss_100C_1v60``, ``ss_n40C_1v28``, ``ss_n40C_1v35``, ``ss_n40C_1v40``, ``ss_n40C_1v44``,
       ``ss_n40C_1v60``, ``ss_n40C_1v76``
   * - ff
     - ``ff_100C_1v65``, ``ff_100C_1v95``, ``ff_n40C_1v56``, ``ff_n40C_1v65``, ``ff_n40C_1v76``, ``ff_n40C_1v95``

Running
-------

``--corner`` takes one corner, a comma-separated list, or ``all`` for exactly the 16 above, and may be given more
than once::

    dalint qa clkinv_8 xnor3_1 nor4b_4 --corner ss_n40C_1v28,ff_n40C_1v95
    dalint qa --corner all

Every corner is read and checked before anything is simulated. A name that is not a kit corner name
(``nokit_025C_1v80``), a corner whose Liberty file the kit does not hold, a corner named twice, a header that
disagrees with its name or a cell that a corner's file lacks stops the run with exit 2, and no simulation starts.

The cells of all corners are units of one pool run, with one build folder and one cache. The ``inv_1``
calibrations of all corners run first, each as its own unit, because every cell of a corner needs its curves.
Then the cells of every corner are admitted, in the order corner by corner, followed by the chains and energy
balances of every corner. A circuit belongs to one corner (its deck holds the corner's models, supply and
temperature), so a session never serves two corners, and the pool's rule of one circuit a process holds across
corners too. After the pool run, each corner is composed, written and checked on its own, in the order given.

The pool keeps its figures per corner as well as for the run: points simulated and taken from the cache, model
loads, analysis seconds, units, and the span from the corner's first admitted unit to its last finished one. The
calibrations finish before any cell starts and the chains and balances of every corner follow the last cell, so
the spans overlap and only the whole run has an efficiency. A corner's share of the analysis seconds is the
figure to compare corners by.

``--misses FOLDER`` writes one file per corner, ``FOLDER/CORNER``, each read by ``dalint.checks.pending``
against ``signoff/pending``.

Signing off every corner
------------------------

``make corners`` (``scripts/corners.sh``) runs the six default cells at every corner, or the ``CELLS`` and
``CORNERS`` given on the command line, into the usual build folder. It then signs them off with a configuration of
their own, ``build/corners/dalint_corners.toml``, written by ``dalint corners config``. That configuration
includes the specification's limits for the extracted-netlist library (``signoff/dalint.limits.toml``), lists
every corner of the run with its signed-off file by name (``build/lib/CORNER/dalint__CORNER.lib``) and lists the
cells of the run. It is written from the run and ``signoff/pending`` each time, so edits to it are lost.

Each corner's kit median and signoff's arcs verdict on our library are taken first, from ``signoff run --only
reference,arcs`` on a configuration that names every corner's library, and kept as
``build/corners/every_library.json``. A corner left out is still measured and judged on every run this way, so its
pending row can be checked against its median and our arcs there are still simulated by signoff. The
configuration is then written again with a ``[[corner]]`` entry without ``lib`` for each corner that has a
``dalint_corners:liberty:CORNER/present`` row in ``signoff/pending``, as signoff asks for a corner left out, and
``signoff run`` judges it. Last, ``dalint corners report`` writes ``build/reports/corners.md`` from each corner's
``qa.json`` and ``bias.json``, the medians, the arcs items and the verdict, and adds the corner's median to its
findings report.

A corner whose kit median misses the specification's 10 % is a finding on the kit. It is named with its median in
``corners.md`` and in that corner's findings report, and its row goes into ``signoff/pending`` with the measured
median. No bound is eased for it. Such a row is only right while our own arcs pass at the corner, because a corner
left out is no longer judged by the signed-off run. ``dalint corners report`` exits 1 in these cases, with one
``MISS`` line each:

- a median misses and the corner has no row, or a row stands for a corner whose median is within the bound
- a corner has its row, and signoff's arcs check failed an item there that has no row
  ``check:signoff-arcs:ITEM`` of its own (ITEM is the item's name in ``report.json``, such as
  ``sky130_fd_sc_hd__clkinv_8/ff_100C_1v65/delay/A-Y/rise``)
- a ``check:signoff-arcs:ITEM`` row names a cell and corner of the run, and that item did not fail
- an arcs item that names no corner failed (signoff's ``run`` or ``pending/...`` items)
- a corner asked for has no ``qa.json`` in the build folder

A corner signed off in the configuration needs no such row, since the signed-off run fails on its arcs itself.
The arcs items are read from ``checks.arcs.items`` of ``report.json``, grouped by the corner in each item's name
(``CELL/CORNER/...``). A missing or garbled report, an item without a name or status, garbled ``table_ps`` or
``ngspice_ps`` figures, or a corner of the run without a single arcs item stops the report with exit 2, and so does
a missing ``qa.json`` field or ``bias.json`` (``dalint report --corner CORNER`` writes it again for a build made
before it existed).

``corners.md`` gives each corner's arcs verdict (``pass, N items`` or ``K of N fail``) beside the kit median,
with its worst item. An item's figure is our table value against the nearer end of the range that signoff measured
over the side states (``table_ps`` against ``ngspice_ps``), as a percent and as a share of the arcs bound of 5 % or
2 ps. It is zero inside the range. signoff judges a default delay against the slowest state alone, so this figure
can understate a delay miss, and a failed item therefore ranks above every item that passed. Items without timing
figures (capacitance, energy, leakage) show their status only. A line under the table gives the items passed over
all corners and the worst of them.

The kit bias columns give the kit's signed medians per corner, read from each corner's ``bias.json`` (Findings,
section Kit bias). The delay column pools ``cell_rise`` and ``cell_fall`` of every cell, and the slew column pools
both transitions, in the same words as the findings report.

A build that holds only some corners is reported as far as it goes. Every corner named with ``--corner`` whose
``qa.json`` is missing is listed as not run under the table, is left out of every check above, and makes the
report exit 1. Naming only the corners that were run gives a clean report of those. A run over fewer corners than ``signoff/pending`` leaves out still names the corners it does not hold in its configuration, without a file and with the row's reason beside them, because signoff fails a pending row under which nothing fails. ``make corners`` therefore works on any list of corners (``BUILD``, ``CELLS`` and ``CORNERS`` set, as in the rerun of four corners in ``reports/corners.md``).

A cell left out at one corner fails signoff's ``liberty`` check there, because signoff judges every cell of the
configuration at every corner. Its row is ``dalint_corners:liberty:CELL/CORNER/present``, beside the run's own
``cell:`` row.

CI runs ``clkinv_8`` at ``ss_n40C_1v28`` and ``ff_n40C_1v95`` in one ``dalint qa`` run and signs them off with
``signoff/dalint_ends.toml``, which compares both files with the samples under ``liberty/``. The kit median of
``clkinv_8`` at ``ss_n40C_1v28`` is 19.11 % (signoff's reference check on the committed sample), so that corner is left out of the configuration by its row
``dalint_ends:liberty:ss_n40C_1v28/present`` and the configuration ends in ``SIGNOFF OPEN``. Its library is still
written, gated, balanced, timed as a chain and compared with its sample in CI. At ``ff_n40C_1v95`` the median of
``clkinv_8`` alone is 8.40 %, and that corner is signed off but for the ``clkinv_8`` A fall capacitance, which stands in
``signoff/pending``.

What the corners show
---------------------

``reports/corners.md`` holds the run of ``clkinv_8``, ``xnor3_1`` and ``nor4b_4`` at all 16 corners. Every corner
wrote all three cells with no arc left out, and every gate, balance, capacitance check and chain passed. The kit
median misses 10 % at all 14 ss and ff corners, from 10.37 % at ``ss_n40C_1v44`` to 15.97 % at ``ff_100C_1v65``,
while the two tt corners stay at 5.51 % and 5.61 %. In the signoff run that named every corner's library, signoff's
own arcs check agreed with our tables at 3,352 of 3,356 items, so the gap lies between the kit's ss and ff tables
and the models in ``libs.tech/combined``. Our delays and slews at ``ss_n40C_1v28`` lie below the kit's (medians
of -12.1 % for ``cell_fall`` and -21.7 % for ``rise_transition`` on ``clkinv_8``, from signoff's reference table
in the first run of ``signoff/dalint_ends.toml``, before that corner was left out). The kit's leakage tables at
``ss_n40C_1v76`` equal those at ``ff_n40C_1v76`` for ``clkinv_8`` (21.20 and 0.85 pW in both files), against our
17.99 and 0.023 pW at ``ss_n40C_1v76`` and 32.43 and 0.038 pW at ``ff_n40C_1v76``.
