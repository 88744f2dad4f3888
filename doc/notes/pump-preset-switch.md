# Charge pump: preset switch too weak at vmid

The first preset switch (nmos 2 um, pmos 4 um) passes 0.6 V with little gate drive on either side. With en low and preset high, the node behind R2 of the filter reached 90 % of vmid only after 3.2 us at tt and 4.2 us at slow (a preset transient from 0 V with the filter as load). The switch is now 10 um and 20 um wide, so vcp reaches 0.59 V within 1 us. C2 still follows through R2 with its own time constant of 1.1 us (1.4 us at slow) and reaches 98 % of vmid after 4.5 us at tt and 5.7 us at slow. Presetting within 1 us therefore holds for vcp only, and the node behind R2 needs the length of the band search.
