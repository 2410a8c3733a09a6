# Comparisons in ngspice control blocks

In the first top bench every code read as zero, and the lock search stepped in a fixed
direction. ngspice takes `>` in a control-block command as output redirection, so
`let x = a > b` set x to a and wrote a file named after b (files named `target` and `0.9)`
appeared in the run folders).

Fix: every comparison in the benches uses the relational operators `gt` and `lt`.
