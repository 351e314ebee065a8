Design review
=============

The plan of the filter was reviewed before any circuit was drawn, by reviewers who saw only the specification and the plan. They worked concrete cases by hand and with small loop models, and every finding below changed the plan. A second reading of the plan added the last three rows. The table gives each failing case, its severity, the fix, the test or run that covers it, and where that test stands at tt on the schematic.

Results name the run that made them: ``signoff sim signoff/biquad.toml BENCH --corner tt`` on the schematic, in the session that last changed the table. RESULTS_NOTE

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 20 24

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - result at tt
RESULT_ROWS
