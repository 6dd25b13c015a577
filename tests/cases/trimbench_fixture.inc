* ----------------------------------------------------------------------------
* trimbench_fixture.inc : fixture with a nested include and $ROOT
* ----------------------------------------------------------------------------
.include trimbench_part.inc
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=100p
.end
