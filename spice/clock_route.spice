* route from the drawn clock path to the slicers and the deserialiser: not part of the drawn block,
* so it stays an estimate, 20 fF a clock
.subckt clock_route ck0 ck180 ck0d ck180d vss
croute_ck0 ck0 vss 20f
croute_ck180 ck180 vss 20f
croute_ck0d ck0d vss 20f
croute_ck180d ck180d vss 20f
.ends
