# Testbench reset at time zero

The first run of `make logic_tb` reported 100 failures, all on S in the RTL copy. The
bench started with EN and PG low from their declarations, so `reset_n` never had a
falling edge and the RTL's asynchronous reset (`always_ff @(negedge reset_n)`) never ran.
The phase flip-flops stayed unknown until their first clock. The gate-level copy passed,
because the kit's flip-flop primitives reset on the level of RESET_B.

The bench now starts enabled and drops EN and PG at 1 ns, which is a real reset edge for
both copies.
