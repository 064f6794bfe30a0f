# Title

<!-- results table: written by scripts/results_table.tcl -->
old table
<!-- end of results table -->

After.
