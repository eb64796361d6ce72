# Design failures

Each entry gives what failed, its cause and the fix.

## Logic

**Code 0 at the operating point.** d_cosim starts every output at zero, and a verilated model sees no reset edge while rst_n is low from time zero, so the analog core solved its operating point at code 0. The wrapper now forces its outputs to the reset word while rst_n is low, and carries code5 inverted (listed as `~d_c5` on the instance), so the operating point is taken at code 32.

**vlnggen build stopped with BADVLTPRAGMA.** A wrapper comment that began with the word Verilator was read as a pragma. The comment was reworded.

**Every count window one cycle short.** The window counter was cleared to 0 on the start edge. It now starts at 1.
