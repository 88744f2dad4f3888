# HK-MASH stage timing

The first stage loop computed v = x + e + a y with y gating a at the adder's input. A stock OpenROAD run of hk_mash alone at 4.5 ns with the slow Liberty (1.08 V, 125 C), a 5 % late derate and 20 % of the period on the ports left 0.04 ns of slack after clock tree synthesis, with the path running from a stage register through the OR that forms y and then the full 19-bit carry chain. The stage now forms x + v and x + v + (a - M) in parallel and lets y select one at the end. The same run then left 0.24 ns after clock tree synthesis, and the worst path moved to the held word into the first stage, which is static after the load.

After routing, the flow's own estimate gave 0.01 ns for both forms, since repair stops at zero. Static timing of the routed layout with the kit's extraction rules, the slow Liberty and the same derate gave 1.01 ns on the first stage. The flow bench decides the sign-off slack.
