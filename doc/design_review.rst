Design review
=============

The plan was reviewed before any design work by reading and arithmetic, against the specification and its limits. Every finding below was fixed in the plan before the blocks were drawn up. A second reading of the plan added the two cases at the end. The status column gives the latest run of the bench named in the last column. Figures come from the schematic unless marked otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 24 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Status
REVIEW_ROWS
