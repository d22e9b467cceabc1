.. ============================================================================
.. design_review.rst    review findings of the plan and their coverage
.. ============================================================================

1. Review of the plan
=====================

The plan was reviewed before design work started, by working concrete cases
through it at the worst corner with real loads. Each finding below was fixed
in the plan. The table gives the failing case, its severity, the fix and the
test or run that covers it now. Where nothing covers a finding yet, the entry
says so and names the part of the work that will.

FINDINGS_TABLE

2. Second review
================

A second reading of the plan and the specification gave the cases below.
None was simulated when it was found.

SECOND_TABLE
