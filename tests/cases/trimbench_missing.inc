* ----------------------------------------------------------------------------
* trimbench_missing.inc : fixture that includes a file that does not exist
* ----------------------------------------------------------------------------
.include trimbench_absent.inc
