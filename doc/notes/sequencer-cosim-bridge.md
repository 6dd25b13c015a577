# Sequencer in d_cosim: clock counted twice

## 1 Failure

The sequencer ran in ngspice-45 through d_cosim on Icarus (`build/rtl/sequencer.vvp`), with its inputs converted by `adc_bridge` at `in_low=0.3 in_high=0.9` and CLK at 16 MHz with 1 ns edges. The frame counter advanced twice for every clock period. VALID rose at 2.199 us, which is 31 clock periods after the first cycle 0 at 261 ns, where 62 periods were expected. It stayed high for 1 ns, and every phase lasted half its number of cycles.

## 2 Cause

Between `in_low` and `in_high` the bridge output is unknown, so every clock edge reaches Icarus as 0 to x and then x to 1. Verilog counts both transitions as a rising edge, so each clock period gave two `posedge clk` events.

## 3 Fix

The bridges that feed d_cosim must have `in_low` equal to `in_high` (0.6 V at 1.2 V was used), so no input is ever unknown. With that setting the same run gave VALID in cycle 62 of every frame, and 256 cycles sampled in the middle of each cycle matched the frame table of the LINOSA architecture, section 4, with no error. The check of the sequencer with its own testbench is not affected, because that runs in Icarus alone.
