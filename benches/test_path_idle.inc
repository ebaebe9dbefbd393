* The test path held idle for the small-signal benches (ac, sp, selftest's .ac): mission
* mode (test_en low), no strobe on cmp_clk (net clk0) and no tap selected. Included by the decks after their libnac instance.
Vten test_en 0 0
Vclk clk0 0 0
Vsel0 sel0 0 0
Vsel1 sel1 0 0
Vsel2 sel2 0 0
Vsel3 sel3 0 0
Vsel4 sel4 0 0
Vsel5 sel5 0 0
Vsel6 sel6 0 0
Vsel7 sel7 0 0
Vsel8 sel8 0 0
Vsel9 sel9 0 0
Vsel10 sel10 0 0
Vsel11 sel11 0 0
Vsel12 sel12 0 0
Vsel13 sel13 0 0
Vsel14 sel14 0 0
Vsel15 sel15 0 0
