# Bias: start-up kick

## Failure

Two start-up circuits failed before the present one.

The first kick pulled pg down through a weak nmos and released once the PTAT copy in Q3 conducted. With the compensation capacitor at oa still empty, the current collapsed after the release and the kick fired again, so the cell relaxed instead of starting. This was seen in the bias bench at the typical corner (schematic).

The second kick charged oa from vcc through a 0.5/2 um pmos. At the fast corner the currents overshot to 4.6 times their final value and ngspice stopped with a time step too small in the diode loads. This was seen in the bias bench at the fast corner (schematic, `signoff sim ... bias --corner fast`).

## Cause

A kick that acts on pg leaves the loop's own state behind, so the loop must still slew oa after the release. A strong kick into oa instead overshoots, because the second stage is in weak inversion and a few tens of millivolts too much on oa multiply the current.

## Fix

The kick charges oa, so the loop starts from its own state, through a 0.3/8 um pmos that gives about 1 uA. With oa at 2 pF the overshoot is at most 2.1 times at every corner and crossing, and the start from en takes 0.55 to 0.83 us.
