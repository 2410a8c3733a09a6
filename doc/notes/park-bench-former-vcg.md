# Park bench on the switch's former VCG port

When ws_switch lost its VCG output to the sink steering (S_SINK and S_DUMP on the new SINK
port), the park bench kept its 300 fF load on a node named VCG. Nothing else was on that
node, and signoff refused the deck ("nothing but cvcg is on the node VCG"), so the bench
did not run. The first crossing runs on the drawn IP showed it at all four crossings, and
the locked corners would have failed CI the same way.

Fix: the load sits on SINK, the switch's new port, where the sink's output cascode drain
would be.
