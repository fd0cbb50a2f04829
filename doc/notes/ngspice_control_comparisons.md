# ngspice: comparisons in .control are redirections

In a .control block, `<` and `>` are read as input and output redirection, also inside a `let` expression. A first version of bench/dac_loop.sp wrote `let ok = (real(t[0]) > 10) & (abs(t_deg[0]) < 20) & ...`. ngspice wrote its output into a new file named `10)`, failed to read input from a file named `20)`, and left `ok` undefined.

Use the word operators `gt`, `lt`, `ge`, `le`, `eq`, `ne`, `and`, `or` and `not` in every control expression. The bench now does, and its negative checks (an AC sweep that stops below the crossover, and the loop injection turned round) both end with no figure printed.
