* A 0.3 fC event 5 us after READY rises, for the startup decks
* READY's edge, squared by a table, charges an RC of 5 us, and a steep table on the RC's output
* then steps a 0.3 fF capacitor into IN by exactly 1 V, so the charge does not depend on the time
* step. 1 - 1/e of the way is reached one time constant after the edge.
Eready READY_SEEN 0 table {v(xch.ready) - 1.5} = (-0.1, 0) (0.1, 1)
Rdelay READY_SEEN READY_LATE 5k
Cdelay READY_LATE 0 1n
Ekick KICK 0 table {v(ready_late)} = (0.6311, 0) (0.6331, 1)
Ckick KICK IN 0.3f
