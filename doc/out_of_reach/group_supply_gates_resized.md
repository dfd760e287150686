# group_supply_gates: the resized gates

The library's gates drawn with unit source fingers of 1.05 um, logic devices 0.4 um long and
NAND stacks at Gv 4.5 (csl_nand2_1) and 4.0 (csl_nand3_1), extracted, with the bench of the
sign-off run of commit 2f28c69 (`make run-signoff` on 6 cores).

| pattern of the NANDs | ss -40 C | ss 27 C | ss 125 C | tt -40 C |
|---|---|---|---|---|
| switched on A, other inputs high (local runs, not kept) | 4.76% | 4.21% | | |
| switched on the foot input, other inputs high (the bench) | 5.80% | 5.33% | 4.86% | 3.99% |

The foot input's inner nodes fall with Y, which holds the NAND's edge in the first judged window.
Every other group row is met with these gates (group_supply 2.94%, spike ratio 10.48).
