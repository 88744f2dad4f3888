# Charge pump: charge slope at slow, third attempt (not landed)

## 1. Change

The pulse bench at slow misses two rows with the cell in the release. The charge slope error is 12.87 % (99.4 uA at
vctrl 0.8 V against 114.1 uA static, at most 10 %) and the largest zero-charge lead is 1.103 ns (at most 1.10 ns). Twice
the dummy follower's output stage (drive 8) gave 9.00 % but stopped the loop bench's settling run at fast ("Charge pump:
dummy follower drive at slow and high vctrl (not kept)", sections 3 and 4).

At slow and 0.8 V the follower's pmos input pair is short of headroom, so most of the load falls on the nmos pair's half
of the output stage (xm15 and xm17 of cpump_ota). This attempt gives that half a drive of its own and doubles only it in
the dummy follower xa2 (drive 4, nmos half 8). The aim was the slope of drive 8 at slow with half of its added output
stage at tt and fast, where both halves conduct.

The change was made in a scratch copy of commit a6285d0 and never committed. Its diff touches cells/cpump.spice only
(7 lines in, 5 out).
- cpump_ota gains the parameter drive_nmos (default 1), which sets m of xm15 and xm17. xm16 and xm18 keep drive.
- xa2 becomes `tails=2 drive=4 drive_nmos=8`. The servo amplifier xa1 keeps 1 for both.

## 2. Runs

Every run is on the schematic with estimated wire loads, in a scratch copy of the project with the cell edited as in
section 1 or with the nmos half at 16. The bench commands are `signoff sim signoff/clkgen.toml BENCH --corner C -j 1`.
A deck run alone is a deck that such a run wrote, with only the follower line of the cell changed, rerun with ngspice.
The check decks are the pulse bench's 0.8 V deck with zero-volt sources in the sources of xm15 to xm18 of xa2, and the
one with the change reproduced the bench's figures exactly. The table lists each run.

| Run                                                      | Corner | Follower xa2           | Outcome                          | CPU (s) |
|----------------------------------------------------------|--------|------------------------|----------------------------------|---------|
| Bench pulse_corners                                      | slow   | drive 4, nmos half 8   | 10.37 %, 1.106 ns (section 3)    | 639     |
| Bench pump, `--samples 20`                               | slow   | drive 4, nmos half 8   | every row met (section 5)        | 213     |
| Settling deck of the loop bench alone, to 0.6 us         | fast   | drive 4, nmos half 8   | runs through                     | 106     |
| Divider deck of the loop bench alone, operating point    | fast   | drive 4                | found                            | 11      |
| Divider deck of the loop bench alone, operating point    | fast   | drive 4, nmos half 8   | found                            | 8       |
| Check deck, pulse bench at 0.8 V                         | slow   | drive 4, nmos half 8   | 10.37 % (section 4)              | 222     |
| Check deck, pulse bench at 0.8 V                         | slow   | drive 8                | 8.99 %                           | 212     |
| Check deck, pulse bench at 0.8 V                         | slow   | drive 4, tails 4       | 14.67 %                          | 203     |
| Check deck, pulse bench at 0.8 V                         | slow   | drive 4, nmos half 16  | 8.04 %                           | 204     |
| Bench pulse_corners                                      | slow   | drive 4, nmos half 16  | 8.04 %, 1.108 ns                 | 476     |
| Settling deck of the loop bench alone, to 0.6 us         | fast   | drive 4, nmos half 16  | runs through                     | 90      |
| Bench loop                                               | fast   | drive 4, nmos half 16  | stops at the divider run's start | 97      |
| Divider deck of the loop bench alone, operating point    | fast   | drive 4, nmos half 16  | not found                        | 89      |
| Bench loop                                               | fast   | drive 4, nmos half 8   | every row met (section 5)        | 2211    |

The settling deck is the one that stopped drive 8 at 394.8 ns and ran drive 4 through in 139 s. The pulse bench was not
run at tt or fast, because the slope at slow was not met with the change.

## 3. Results at slow

The pulse bench at slow gave the rows below. The drive 4 and drive 8 columns are the runs of the earlier attempt.

| Row                             | Drive 4 | Drive 8 | Nmos half 8 | Limit        |
|---------------------------------|---------|---------|-------------|--------------|
| pump_slope (%)                  | 12.87   | 9.00    | 10.37       | at most 10   |
| Worst slope at 0.8 V (uA)       | 99.4    | 103.8   | 102.3       |              |
| pump_zero_lead_low (ns)         | 1.012   | 1.013   | 1.013       | at least 0.9 |
| pump_zero_lead_high (ns)        | 1.103   | 1.101   | 1.106       | at most 1.1  |

Neither pump_slope nor pump_zero_lead_high is met at slow. The worst slope sits, as before, between 0.6 and 0.8 ns of
lead, about 2 uA under the other steps at 0.8 V. The slopes at 0.4 and 0.6 V stay within 5.2 %.

## 4. Follower offset and charge slope

The check decks show that the premise of the change holds only in part. At slow and 0.8 V the pmos half of xa2 still
carries 7 to 11 uA in xm16 with the change (pmos half at 4) and 16 to 21 uA at drive 8, against 37 to 45 uA in xm15. Doubling both halves
therefore gives more than doubling the nmos half alone.

In every deck the dummy sits above vctrl at short leads and below it at long ones. Per cycle the dummy loses the up
current for the lead and gains Icp/8 for the period, so the follower's mean current moves by about 14.3 uA for each ns
of lead, and its offset moves with it. The table gives the slope of the dummy's mean offset against lead (linear fit
over 0.2 to 2.0 ns, last period of each lead), the follower transconductance that it implies, and the mean charge slope
over the nine steps at 0.8 V.

| Follower xa2           | Offset against lead (mV/ns) | Transconductance (mS) | Mean slope (uA) | pump_slope (%) | Zero lead (ns) |
|------------------------|-----------------------------|-----------------------|-----------------|----------------|----------------|
| drive 4, tails 4       | -45.8                       | 0.31                  | 99.7            | 14.67          | 1.117          |
| drive 4                | -40.3                       | 0.35                  | 101.1           | 12.87          | 1.103          |
| drive 4, nmos half 8   | -28.3                       | 0.50                  | 104.2           | 10.37          | 1.106          |
| drive 8                | -22.2                       | 0.64                  | 105.8           | 8.99           | 1.101          |
| drive 4, nmos half 16  | -18.5                       | 0.77                  | 106.6           | 8.04           | 1.109          |

The drive 4 row comes from the bench's own output of the earlier run, and the others from the check decks. The shortfall
of the mean slope against the static 114.1 uA fits 2.7 uA plus 0.254 pF times the offset slope within 0.04 uA in all
five decks. The follower's transconductance therefore sets the charge slope at slow. Extrapolated to an ideal follower,
the shortfall would be about 2.7 uA. The 0.25 pF is of the order of the steering nodes (pbase, nbase and their segments), which swing between
the dummy and out at each switching, but no run has separated that path.

Twice the input current (tails 4) lowers the transconductance rather than raising it, which agrees with the earlier
finding that it did not help. Why it falls is not found. Only a larger output stage raised it.

The zero-charge lead moves between 1.101 and 1.117 ns over the five decks and does not follow the transconductance. Its
cause is not found. The bleed at slow is 15.44 uA (pump bench), 13.5 % of the static up current at 0.8 V against 12.5 %
by design, but no run has moved the bleed.

## 5. Other rows

The pump bench at slow with 20 mismatch samples stays met, as listed below.

| Row                           | Nmos half 8 | Limit      |
|-------------------------------|-------------|------------|
| pump_mismatch (%)             | 0.085       | at most 3  |
| pump_mismatch, worst sample   | 0.809       | at most 3  |
| pump_mismatch_codes, worst    | 0.935       | at most 3  |
| pump_current (uA)             | 115.50      | 108 to 132 |
| pump_bleed (uA)               | 15.44       | 13 to 17   |

The settling deck at fast ran through to 0.6 us with the change, and its vtune at the end (0.6891 V) lies within 0.1 mV
of the drive 4 run. The whole loop bench at fast with the change met every row (1212 s wall on three threads). Its
figures are listed below.

| Figure                                    | fast, nmos half 8 | Limit          |
|-------------------------------------------|-------------------|----------------|
| Settled frequency error (ppm)             | 3.83              | at most 10     |
| Divider cycles off the commanded ratio    | 0 of 13           | 0              |
| Net charge at +400 / -400 ps (fC)         | +500.6 / -505.0   | opposite signs |
| Model against transistors, phase step (%) | 9.10              | at most 20     |
| Locked reference lead, settling run (ns)  | 0.954             |                |
| vctrl in lock, settling run (V)           | 0.692             |                |
| Incremental pump gain (uA)                | 125.7             |                |
| Power of the locked loop (mW)             | 25.3              | at most 90     |

The loop bench was not run at tt or slow with the change.

## 6. Nmos half at 16

The same cell with the nmos half at 16 was run to see how far the line of section 4 goes. The pulse bench at slow gave
8.04 % (worst slope 104.9 uA at 0.8 V and 0.7 ns) with zero-charge leads of 1.014 to 1.108 ns, in 476 CPU s. The
settling deck at fast ran through to 0.6 us (89 CPU s). The whole loop bench at fast stopped at the start of its divider
run with "Transient op failed, timestep too small" after gmin and source stepping failed, naming the bias cell's xq1. The
divider deck alone gives the same stop with the nmos half at 16, and finds its operating point with drive 4 and with the
nmos half at 8, every other line the same. The larger output stage therefore moves the stop, but why the operating point
is lost was not found. That variant is not a candidate as it stands.

## 7. Status

The change was not landed. The release was frozen for the whole of its sign-off run, a change of the cell needs that
whole run again, and the change does not meet pump_slope or pump_zero_lead_high at slow in any case. Unlike drive 8, it
keeps the loop bench at fast running. The cell in the release keeps drive 4, and the two rows stay in
signoff/pending.

Section 4 shows what a fix must do. The follower's transconductance at slow and 0.8 V must reach about 0.55 mS for the
worst step to meet 10 %, and about 0.8 mS for 2 points of margin, without the larger output stage that stopped the loop
bench at fast with drive 8 and with the nmos half at 16. More input current does not do it (tails 4). The zero-charge
lead at slow needs a change of its own. Its cause was found later in the bleed's drain voltage ("Charge pump: zero-charge
lead at slow, third attempt", section 2).
