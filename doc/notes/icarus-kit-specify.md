# Icarus and the kit's cell models

Icarus 13 compiles the sg13g2 Verilog cell models, but prints a "sorry: ifnone with an
edge-sensitive path is not supported" line for about 70 specify paths, whatever the
`-gspecify` setting. The messages are harmless. The cells take their `delayed_*` timing
check signals as plain copies of their inputs, so the flip-flops and the clock gate work
with zero delay.

The logic benches compile with `-gno-specify` and send the compiler's messages to
`build/logic/*.log`, which is printed only when the compile fails. This keeps the bench
output to progress lines and the two figures. Note also that `design` is a reserved word
in Icarus (Verilog configurations), so it cannot name a task argument.
