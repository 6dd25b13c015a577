* ----------------------------------------------------------------------------
* trimbench_loop.inc : fixture that includes itself
* ----------------------------------------------------------------------------
.include trimbench_loop.inc
