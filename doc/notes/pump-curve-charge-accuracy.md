# Pump curve bench: charge a cycle off by 4 fC at default tolerances

The first pump curve runs (trap, 100 ps largest step, ngspice's default tolerances) gave slopes of 94 and 140 uA between 0.2, 0.4 and 0.6 ns of lead at 0.6 V and tt, while every slope above 0.6 ns was 112 uA. The same deck at a 10 ps largest step gave -88.79, -66.09 and -43.71 fC at 0.2, 0.4 and 0.6 ns (slopes 113.5 and 111.9 uA), and so did reltol 1e-4 at 100 ps. The switch edges carry current spikes of about 150 uA that the default charge tolerance (chgtol, 10 fC) let the time step skip over. With chgtol 1e-15 and a largest step of 400 ps the three charges came within 0.35 fC of the 10 ps run, at 1.05 CPU s a reference cycle, so the bench uses those settings.

A 0.4 ns step of lead left a settling tail of about 1 fC after ten cycles (a ring of about 80 ns period after each step, seen at 0.8 V with and without the filter's R2 and C2). The bench steps by 0.2 ns and checks that the last five cycles of each lead agree with the five before them within 0.5 fC. The source of the ring was not looked for.

The first run at slow stopped on that check at 0.8 V and the first lead (-92.43 then -91.76 fC). Its cycles show the whole pump settling from the operating point over about 25 cycles at that corner, against 10 at tt. The first lead now runs 25 cycles before its own 15, and the rerun at slow passed the check at every lead.
