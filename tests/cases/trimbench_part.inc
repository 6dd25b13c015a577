* ----------------------------------------------------------------------------
* trimbench_part.inc : part read in by trimbench_fixture.inc
* ----------------------------------------------------------------------------
rpart a b 1k
