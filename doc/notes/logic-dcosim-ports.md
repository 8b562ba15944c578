# d_cosim port width and path case

## Ports wider than 32 bits

The first top had one 47-bit input vector and one 45-bit output vector. In ngspice with the Icarus shim (simulation="ivlng") the outputs came out scrambled. A probe module that copied two input bits and one constant onto a 45-bit output gave a single high line at the wrong position and lost the other two. The shim keeps each port's value in one 32-bit word, and bits above 31 are shifted out. The same probe with 4-bit ports mapped correctly, and showed that the first node of each port is its most significant bit.

We split the top into four ports of 29, 18, 25 and 20 bits (line_in, timing_in, dac_out, status_out). Icarus keeps them in declaration order, which is all d_cosim needs. The smoke deck then ran a search to a target code of 789.3 and ended at 789 with DONE at 9.0 us after the enable.

COMP_EN went onto the top of status_out, which is now 21 bits wide. The wrapper lists d_comp_en first among the status nodes, since the vector is taken from its most significant bit. A new output goes into a port that still has room below 32 bits.

## Lower-case vvp path

ngspice lowers the case of the whole .model line, including the quoted sim_args path. A vvp file under /work/scratch/C was looked for under /work/scratch/c and not found, and the instance then ran with no ports and a warning only. The wrapper uses $ROOT/build/logic/cahpga_logic.vvp, so the project must sit in a path without capitals. The path is not fixed here, and a clone under a folder with capitals will fail in the same way.

## Reset from time zero

An Icarus bench that holds RST_N low from time zero by an initial value gives no falling edge, so the asynchronous reset does not fire and the outputs stay unknown until the first CLK edge. The shim starts every input at 0, which is an edge from x, so d_cosim is not affected. Our testbench starts RST_N unknown and drives it low at 1 ns.
