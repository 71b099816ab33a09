Design review
=============

First faults
------------

.. list-table::
   :header-rows: 1
   :widths: 22 14 32 32

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1. The first fault, with a long case
       that runs onto a second line. More words.
     - Blocks a row.
     - A fix.
     - A bench.
   * - 2. The second fault.
     - Degrades margin.
     - Not built.
     - *Not built*: a unit test.

Later faults
------------

.. list-table::
   :header-rows: 1
   :widths: 22 14 32 32

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - 3. The third fault.
     - CI past its limit.
     - Built.
     - The README records the run.
