* residue: decisions after a large residue, whole conversions of DC inputs at code centres
* Written by benches/residue_deck.tcl; edit that script, not this file.
.include design/comparator_800k/bench.param
.param tedge=2n

* The integrator drives each input through 100 kohm into 500 fF.
.param rsource=100k csource=500f

vdd vdd 0 {vdd}

* 12 conversions of nine periods each: a sample period with en and clk
* low, then eight compare periods with clk high in their second half.
* Conversions, each with the residue settled at the source:
*    1  0xBF  residue settled 10 ns after clk falls
*    2  0x40  residue settled 10 ns after clk falls
*    3  0xDF  residue settled 10 ns after clk falls
*    4  0x20  residue settled 10 ns after clk falls
*    5  0xEF  residue settled 10 ns after clk falls
*    6  0x10  residue settled 10 ns after clk falls
*    7  0xBF  residue settled a quarter period before the evaluate edge
*    8  0x40  residue settled a quarter period before the evaluate edge
*    9  0xDF  residue settled a quarter period before the evaluate edge
*   10  0x20  residue settled a quarter period before the evaluate edge
*   11  0xEF  residue settled a quarter period before the evaluate edge
*   12  0x10  residue settled a quarter period before the evaluate edge

* The controller holds clk low while en is low.
vclk clk 0 pwl(0 0
+ {1.5*tclk} 0 {1.5*tclk+tedge} {vdd} {2*tclk} {vdd} {2*tclk+tedge} 0 {2.5*tclk} 0 {2.5*tclk+tedge} {vdd} {3*tclk} {vdd} {3*tclk+tedge} 0
+ {3.5*tclk} 0 {3.5*tclk+tedge} {vdd} {4*tclk} {vdd} {4*tclk+tedge} 0 {4.5*tclk} 0 {4.5*tclk+tedge} {vdd} {5*tclk} {vdd} {5*tclk+tedge} 0
+ {5.5*tclk} 0 {5.5*tclk+tedge} {vdd} {6*tclk} {vdd} {6*tclk+tedge} 0 {6.5*tclk} 0 {6.5*tclk+tedge} {vdd} {7*tclk} {vdd} {7*tclk+tedge} 0
+ {7.5*tclk} 0 {7.5*tclk+tedge} {vdd} {8*tclk} {vdd} {8*tclk+tedge} 0 {8.5*tclk} 0 {8.5*tclk+tedge} {vdd} {9*tclk} {vdd} {9*tclk+tedge} 0
+ {10.5*tclk} 0 {10.5*tclk+tedge} {vdd} {11*tclk} {vdd} {11*tclk+tedge} 0 {11.5*tclk} 0 {11.5*tclk+tedge} {vdd} {12*tclk} {vdd} {12*tclk+tedge} 0
+ {12.5*tclk} 0 {12.5*tclk+tedge} {vdd} {13*tclk} {vdd} {13*tclk+tedge} 0 {13.5*tclk} 0 {13.5*tclk+tedge} {vdd} {14*tclk} {vdd} {14*tclk+tedge} 0
+ {14.5*tclk} 0 {14.5*tclk+tedge} {vdd} {15*tclk} {vdd} {15*tclk+tedge} 0 {15.5*tclk} 0 {15.5*tclk+tedge} {vdd} {16*tclk} {vdd} {16*tclk+tedge} 0
+ {16.5*tclk} 0 {16.5*tclk+tedge} {vdd} {17*tclk} {vdd} {17*tclk+tedge} 0 {17.5*tclk} 0 {17.5*tclk+tedge} {vdd} {18*tclk} {vdd} {18*tclk+tedge} 0
+ {19.5*tclk} 0 {19.5*tclk+tedge} {vdd} {20*tclk} {vdd} {20*tclk+tedge} 0 {20.5*tclk} 0 {20.5*tclk+tedge} {vdd} {21*tclk} {vdd} {21*tclk+tedge} 0
+ {21.5*tclk} 0 {21.5*tclk+tedge} {vdd} {22*tclk} {vdd} {22*tclk+tedge} 0 {22.5*tclk} 0 {22.5*tclk+tedge} {vdd} {23*tclk} {vdd} {23*tclk+tedge} 0
+ {23.5*tclk} 0 {23.5*tclk+tedge} {vdd} {24*tclk} {vdd} {24*tclk+tedge} 0 {24.5*tclk} 0 {24.5*tclk+tedge} {vdd} {25*tclk} {vdd} {25*tclk+tedge} 0
+ {25.5*tclk} 0 {25.5*tclk+tedge} {vdd} {26*tclk} {vdd} {26*tclk+tedge} 0 {26.5*tclk} 0 {26.5*tclk+tedge} {vdd} {27*tclk} {vdd} {27*tclk+tedge} 0
+ {28.5*tclk} 0 {28.5*tclk+tedge} {vdd} {29*tclk} {vdd} {29*tclk+tedge} 0 {29.5*tclk} 0 {29.5*tclk+tedge} {vdd} {30*tclk} {vdd} {30*tclk+tedge} 0
+ {30.5*tclk} 0 {30.5*tclk+tedge} {vdd} {31*tclk} {vdd} {31*tclk+tedge} 0 {31.5*tclk} 0 {31.5*tclk+tedge} {vdd} {32*tclk} {vdd} {32*tclk+tedge} 0
+ {32.5*tclk} 0 {32.5*tclk+tedge} {vdd} {33*tclk} {vdd} {33*tclk+tedge} 0 {33.5*tclk} 0 {33.5*tclk+tedge} {vdd} {34*tclk} {vdd} {34*tclk+tedge} 0
+ {34.5*tclk} 0 {34.5*tclk+tedge} {vdd} {35*tclk} {vdd} {35*tclk+tedge} 0 {35.5*tclk} 0 {35.5*tclk+tedge} {vdd} {36*tclk} {vdd} {36*tclk+tedge} 0
+ {37.5*tclk} 0 {37.5*tclk+tedge} {vdd} {38*tclk} {vdd} {38*tclk+tedge} 0 {38.5*tclk} 0 {38.5*tclk+tedge} {vdd} {39*tclk} {vdd} {39*tclk+tedge} 0
+ {39.5*tclk} 0 {39.5*tclk+tedge} {vdd} {40*tclk} {vdd} {40*tclk+tedge} 0 {40.5*tclk} 0 {40.5*tclk+tedge} {vdd} {41*tclk} {vdd} {41*tclk+tedge} 0
+ {41.5*tclk} 0 {41.5*tclk+tedge} {vdd} {42*tclk} {vdd} {42*tclk+tedge} 0 {42.5*tclk} 0 {42.5*tclk+tedge} {vdd} {43*tclk} {vdd} {43*tclk+tedge} 0
+ {43.5*tclk} 0 {43.5*tclk+tedge} {vdd} {44*tclk} {vdd} {44*tclk+tedge} 0 {44.5*tclk} 0 {44.5*tclk+tedge} {vdd} {45*tclk} {vdd} {45*tclk+tedge} 0
+ {46.5*tclk} 0 {46.5*tclk+tedge} {vdd} {47*tclk} {vdd} {47*tclk+tedge} 0 {47.5*tclk} 0 {47.5*tclk+tedge} {vdd} {48*tclk} {vdd} {48*tclk+tedge} 0
+ {48.5*tclk} 0 {48.5*tclk+tedge} {vdd} {49*tclk} {vdd} {49*tclk+tedge} 0 {49.5*tclk} 0 {49.5*tclk+tedge} {vdd} {50*tclk} {vdd} {50*tclk+tedge} 0
+ {50.5*tclk} 0 {50.5*tclk+tedge} {vdd} {51*tclk} {vdd} {51*tclk+tedge} 0 {51.5*tclk} 0 {51.5*tclk+tedge} {vdd} {52*tclk} {vdd} {52*tclk+tedge} 0
+ {52.5*tclk} 0 {52.5*tclk+tedge} {vdd} {53*tclk} {vdd} {53*tclk+tedge} 0 {53.5*tclk} 0 {53.5*tclk+tedge} {vdd} {54*tclk} {vdd} {54*tclk+tedge} 0
+ {55.5*tclk} 0 {55.5*tclk+tedge} {vdd} {56*tclk} {vdd} {56*tclk+tedge} 0 {56.5*tclk} 0 {56.5*tclk+tedge} {vdd} {57*tclk} {vdd} {57*tclk+tedge} 0
+ {57.5*tclk} 0 {57.5*tclk+tedge} {vdd} {58*tclk} {vdd} {58*tclk+tedge} 0 {58.5*tclk} 0 {58.5*tclk+tedge} {vdd} {59*tclk} {vdd} {59*tclk+tedge} 0
+ {59.5*tclk} 0 {59.5*tclk+tedge} {vdd} {60*tclk} {vdd} {60*tclk+tedge} 0 {60.5*tclk} 0 {60.5*tclk+tedge} {vdd} {61*tclk} {vdd} {61*tclk+tedge} 0
+ {61.5*tclk} 0 {61.5*tclk+tedge} {vdd} {62*tclk} {vdd} {62*tclk+tedge} 0 {62.5*tclk} 0 {62.5*tclk+tedge} {vdd} {63*tclk} {vdd} {63*tclk+tedge} 0
+ {64.5*tclk} 0 {64.5*tclk+tedge} {vdd} {65*tclk} {vdd} {65*tclk+tedge} 0 {65.5*tclk} 0 {65.5*tclk+tedge} {vdd} {66*tclk} {vdd} {66*tclk+tedge} 0
+ {66.5*tclk} 0 {66.5*tclk+tedge} {vdd} {67*tclk} {vdd} {67*tclk+tedge} 0 {67.5*tclk} 0 {67.5*tclk+tedge} {vdd} {68*tclk} {vdd} {68*tclk+tedge} 0
+ {68.5*tclk} 0 {68.5*tclk+tedge} {vdd} {69*tclk} {vdd} {69*tclk+tedge} 0 {69.5*tclk} 0 {69.5*tclk+tedge} {vdd} {70*tclk} {vdd} {70*tclk+tedge} 0
+ {70.5*tclk} 0 {70.5*tclk+tedge} {vdd} {71*tclk} {vdd} {71*tclk+tedge} 0 {71.5*tclk} 0 {71.5*tclk+tedge} {vdd} {72*tclk} {vdd} {72*tclk+tedge} 0
+ {73.5*tclk} 0 {73.5*tclk+tedge} {vdd} {74*tclk} {vdd} {74*tclk+tedge} 0 {74.5*tclk} 0 {74.5*tclk+tedge} {vdd} {75*tclk} {vdd} {75*tclk+tedge} 0
+ {75.5*tclk} 0 {75.5*tclk+tedge} {vdd} {76*tclk} {vdd} {76*tclk+tedge} 0 {76.5*tclk} 0 {76.5*tclk+tedge} {vdd} {77*tclk} {vdd} {77*tclk+tedge} 0
+ {77.5*tclk} 0 {77.5*tclk+tedge} {vdd} {78*tclk} {vdd} {78*tclk+tedge} 0 {78.5*tclk} 0 {78.5*tclk+tedge} {vdd} {79*tclk} {vdd} {79*tclk+tedge} 0
+ {79.5*tclk} 0 {79.5*tclk+tedge} {vdd} {80*tclk} {vdd} {80*tclk+tedge} 0 {80.5*tclk} 0 {80.5*tclk+tedge} {vdd} {81*tclk} {vdd} {81*tclk+tedge} 0
+ {82.5*tclk} 0 {82.5*tclk+tedge} {vdd} {83*tclk} {vdd} {83*tclk+tedge} 0 {83.5*tclk} 0 {83.5*tclk+tedge} {vdd} {84*tclk} {vdd} {84*tclk+tedge} 0
+ {84.5*tclk} 0 {84.5*tclk+tedge} {vdd} {85*tclk} {vdd} {85*tclk+tedge} 0 {85.5*tclk} 0 {85.5*tclk+tedge} {vdd} {86*tclk} {vdd} {86*tclk+tedge} 0
+ {86.5*tclk} 0 {86.5*tclk+tedge} {vdd} {87*tclk} {vdd} {87*tclk+tedge} 0 {87.5*tclk} 0 {87.5*tclk+tedge} {vdd} {88*tclk} {vdd} {88*tclk+tedge} 0
+ {88.5*tclk} 0 {88.5*tclk+tedge} {vdd} {89*tclk} {vdd} {89*tclk+tedge} 0 {89.5*tclk} 0 {89.5*tclk+tedge} {vdd} {90*tclk} {vdd} {90*tclk+tedge} 0
+ {91.5*tclk} 0 {91.5*tclk+tedge} {vdd} {92*tclk} {vdd} {92*tclk+tedge} 0 {92.5*tclk} 0 {92.5*tclk+tedge} {vdd} {93*tclk} {vdd} {93*tclk+tedge} 0
+ {93.5*tclk} 0 {93.5*tclk+tedge} {vdd} {94*tclk} {vdd} {94*tclk+tedge} 0 {94.5*tclk} 0 {94.5*tclk+tedge} {vdd} {95*tclk} {vdd} {95*tclk+tedge} 0
+ {95.5*tclk} 0 {95.5*tclk+tedge} {vdd} {96*tclk} {vdd} {96*tclk+tedge} 0 {96.5*tclk} 0 {96.5*tclk+tedge} {vdd} {97*tclk} {vdd} {97*tclk+tedge} 0
+ {97.5*tclk} 0 {97.5*tclk+tedge} {vdd} {98*tclk} {vdd} {98*tclk+tedge} 0 {98.5*tclk} 0 {98.5*tclk+tedge} {vdd} {99*tclk} {vdd} {99*tclk+tedge} 0
+ {100.5*tclk} 0 {100.5*tclk+tedge} {vdd} {101*tclk} {vdd} {101*tclk+tedge} 0 {101.5*tclk} 0 {101.5*tclk+tedge} {vdd} {102*tclk} {vdd} {102*tclk+tedge} 0
+ {102.5*tclk} 0 {102.5*tclk+tedge} {vdd} {103*tclk} {vdd} {103*tclk+tedge} 0 {103.5*tclk} 0 {103.5*tclk+tedge} {vdd} {104*tclk} {vdd} {104*tclk+tedge} 0
+ {104.5*tclk} 0 {104.5*tclk+tedge} {vdd} {105*tclk} {vdd} {105*tclk+tedge} 0 {105.5*tclk} 0 {105.5*tclk+tedge} {vdd} {106*tclk} {vdd} {106*tclk+tedge} 0
+ {106.5*tclk} 0 {106.5*tclk+tedge} {vdd} {107*tclk} {vdd} {107*tclk+tedge} 0 {107.5*tclk} 0 {107.5*tclk+tedge} {vdd} {108*tclk} {vdd} {108*tclk+tedge} 0
+ )

* en is low for each sample period and high for the eight compare periods.
ven en 0 pwl(0 {vdd} {tedge} 0
+ {1*tclk} 0 {1*tclk+tedge} {vdd} {9*tclk} {vdd} {9*tclk+tedge} 0
+ {10*tclk} 0 {10*tclk+tedge} {vdd} {18*tclk} {vdd} {18*tclk+tedge} 0
+ {19*tclk} 0 {19*tclk+tedge} {vdd} {27*tclk} {vdd} {27*tclk+tedge} 0
+ {28*tclk} 0 {28*tclk+tedge} {vdd} {36*tclk} {vdd} {36*tclk+tedge} 0
+ {37*tclk} 0 {37*tclk+tedge} {vdd} {45*tclk} {vdd} {45*tclk+tedge} 0
+ {46*tclk} 0 {46*tclk+tedge} {vdd} {54*tclk} {vdd} {54*tclk+tedge} 0
+ {55*tclk} 0 {55*tclk+tedge} {vdd} {63*tclk} {vdd} {63*tclk+tedge} 0
+ {64*tclk} 0 {64*tclk+tedge} {vdd} {72*tclk} {vdd} {72*tclk+tedge} 0
+ {73*tclk} 0 {73*tclk+tedge} {vdd} {81*tclk} {vdd} {81*tclk+tedge} 0
+ {82*tclk} 0 {82*tclk+tedge} {vdd} {90*tclk} {vdd} {90*tclk+tedge} 0
+ {91*tclk} 0 {91*tclk+tedge} {vdd} {99*tclk} {vdd} {99*tclk+tedge} 0
+ {100*tclk} 0 {100*tclk+tedge} {vdd} {108*tclk} {vdd} {108*tclk+tedge} 0
+ )

* Bias reference, switched by en and valid tbias_valid after en rises, on a
* supply of its own. The run starts as en falls, so the operating point
* holds the mirror gate where a running ADC leaves it.
vref refsupply 0 {vdd}
vmeter refsupply ref 0
iref ref ibias pwl(0 {ibias_nom} {tedge} 0
+ {1*tclk+tbias_valid} 0 {1*tclk+tbias_valid+tedge} {ibias_nom} {9*tclk} {ibias_nom} {9*tclk+tedge} 0
+ {10*tclk+tbias_valid} 0 {10*tclk+tbias_valid+tedge} {ibias_nom} {18*tclk} {ibias_nom} {18*tclk+tedge} 0
+ {19*tclk+tbias_valid} 0 {19*tclk+tbias_valid+tedge} {ibias_nom} {27*tclk} {ibias_nom} {27*tclk+tedge} 0
+ {28*tclk+tbias_valid} 0 {28*tclk+tbias_valid+tedge} {ibias_nom} {36*tclk} {ibias_nom} {36*tclk+tedge} 0
+ {37*tclk+tbias_valid} 0 {37*tclk+tbias_valid+tedge} {ibias_nom} {45*tclk} {ibias_nom} {45*tclk+tedge} 0
+ {46*tclk+tbias_valid} 0 {46*tclk+tbias_valid+tedge} {ibias_nom} {54*tclk} {ibias_nom} {54*tclk+tedge} 0
+ {55*tclk+tbias_valid} 0 {55*tclk+tbias_valid+tedge} {ibias_nom} {63*tclk} {ibias_nom} {63*tclk+tedge} 0
+ {64*tclk+tbias_valid} 0 {64*tclk+tbias_valid+tedge} {ibias_nom} {72*tclk} {ibias_nom} {72*tclk+tedge} 0
+ {73*tclk+tbias_valid} 0 {73*tclk+tbias_valid+tedge} {ibias_nom} {81*tclk} {ibias_nom} {81*tclk+tedge} 0
+ {82*tclk+tbias_valid} 0 {82*tclk+tbias_valid+tedge} {ibias_nom} {90*tclk} {ibias_nom} {90*tclk+tedge} 0
+ {91*tclk+tbias_valid} 0 {91*tclk+tbias_valid+tedge} {ibias_nom} {99*tclk} {ibias_nom} {99*tclk+tedge} 0
+ {100*tclk+tbias_valid} 0 {100*tclk+tbias_valid+tedge} {ibias_nom} {108*tclk} {ibias_nom} {108*tclk+tedge} 0
+ )
bclamp ibias vdd i = 1e-15*(exp(min(v(ibias)-v(vdd), 0.9)/0.0259) - 1)

* Residue at the source, in units of vfs/512. The first of each conversion is
* the input, settled at the start of its sample period. Each later one
* ramps over 10 ns to be settled 10 ns after clk falls or a quarter period
* before the evaluate edge.
vid vid 0 pwl(
+ 0 {127*vfs/512}
+ {2*tclk} {127*vfs/512} {2*tclk+10n} {-1*vfs/512}
+ {3*tclk} {-1*vfs/512} {3*tclk+10n} {63*vfs/512}
+ {4*tclk} {63*vfs/512} {4*tclk+10n} {31*vfs/512}
+ {5*tclk} {31*vfs/512} {5*tclk+10n} {15*vfs/512}
+ {6*tclk} {15*vfs/512} {6*tclk+10n} {7*vfs/512}
+ {7*tclk} {7*vfs/512} {7*tclk+10n} {3*vfs/512}
+ {8*tclk} {3*vfs/512} {8*tclk+10n} {1*vfs/512}
+ {9*tclk} {1*vfs/512} {9*tclk+10n} {-127*vfs/512}
+ {11*tclk} {-127*vfs/512} {11*tclk+10n} {1*vfs/512}
+ {12*tclk} {1*vfs/512} {12*tclk+10n} {-63*vfs/512}
+ {13*tclk} {-63*vfs/512} {13*tclk+10n} {-31*vfs/512}
+ {14*tclk} {-31*vfs/512} {14*tclk+10n} {-15*vfs/512}
+ {15*tclk} {-15*vfs/512} {15*tclk+10n} {-7*vfs/512}
+ {16*tclk} {-7*vfs/512} {16*tclk+10n} {-3*vfs/512}
+ {17*tclk} {-3*vfs/512} {17*tclk+10n} {-1*vfs/512}
+ {18*tclk} {-1*vfs/512} {18*tclk+10n} {191*vfs/512}
+ {20*tclk} {191*vfs/512} {20*tclk+10n} {63*vfs/512}
+ {21*tclk} {63*vfs/512} {21*tclk+10n} {-1*vfs/512}
+ {22*tclk} {-1*vfs/512} {22*tclk+10n} {31*vfs/512}
+ {23*tclk} {31*vfs/512} {23*tclk+10n} {15*vfs/512}
+ {24*tclk} {15*vfs/512} {24*tclk+10n} {7*vfs/512}
+ {25*tclk} {7*vfs/512} {25*tclk+10n} {3*vfs/512}
+ {26*tclk} {3*vfs/512} {26*tclk+10n} {1*vfs/512}
+ {27*tclk} {1*vfs/512} {27*tclk+10n} {-191*vfs/512}
+ {29*tclk} {-191*vfs/512} {29*tclk+10n} {-63*vfs/512}
+ {30*tclk} {-63*vfs/512} {30*tclk+10n} {1*vfs/512}
+ {31*tclk} {1*vfs/512} {31*tclk+10n} {-31*vfs/512}
+ {32*tclk} {-31*vfs/512} {32*tclk+10n} {-15*vfs/512}
+ {33*tclk} {-15*vfs/512} {33*tclk+10n} {-7*vfs/512}
+ {34*tclk} {-7*vfs/512} {34*tclk+10n} {-3*vfs/512}
+ {35*tclk} {-3*vfs/512} {35*tclk+10n} {-1*vfs/512}
+ {36*tclk} {-1*vfs/512} {36*tclk+10n} {223*vfs/512}
+ {38*tclk} {223*vfs/512} {38*tclk+10n} {95*vfs/512}
+ {39*tclk} {95*vfs/512} {39*tclk+10n} {31*vfs/512}
+ {40*tclk} {31*vfs/512} {40*tclk+10n} {-1*vfs/512}
+ {41*tclk} {-1*vfs/512} {41*tclk+10n} {15*vfs/512}
+ {42*tclk} {15*vfs/512} {42*tclk+10n} {7*vfs/512}
+ {43*tclk} {7*vfs/512} {43*tclk+10n} {3*vfs/512}
+ {44*tclk} {3*vfs/512} {44*tclk+10n} {1*vfs/512}
+ {45*tclk} {1*vfs/512} {45*tclk+10n} {-223*vfs/512}
+ {47*tclk} {-223*vfs/512} {47*tclk+10n} {-95*vfs/512}
+ {48*tclk} {-95*vfs/512} {48*tclk+10n} {-31*vfs/512}
+ {49*tclk} {-31*vfs/512} {49*tclk+10n} {1*vfs/512}
+ {50*tclk} {1*vfs/512} {50*tclk+10n} {-15*vfs/512}
+ {51*tclk} {-15*vfs/512} {51*tclk+10n} {-7*vfs/512}
+ {52*tclk} {-7*vfs/512} {52*tclk+10n} {-3*vfs/512}
+ {53*tclk} {-3*vfs/512} {53*tclk+10n} {-1*vfs/512}
+ {54*tclk} {-1*vfs/512} {54*tclk+10n} {127*vfs/512}
+ {56.25*tclk-10n} {127*vfs/512} {56.25*tclk} {-1*vfs/512}
+ {57.25*tclk-10n} {-1*vfs/512} {57.25*tclk} {63*vfs/512}
+ {58.25*tclk-10n} {63*vfs/512} {58.25*tclk} {31*vfs/512}
+ {59.25*tclk-10n} {31*vfs/512} {59.25*tclk} {15*vfs/512}
+ {60.25*tclk-10n} {15*vfs/512} {60.25*tclk} {7*vfs/512}
+ {61.25*tclk-10n} {7*vfs/512} {61.25*tclk} {3*vfs/512}
+ {62.25*tclk-10n} {3*vfs/512} {62.25*tclk} {1*vfs/512}
+ {63*tclk} {1*vfs/512} {63*tclk+10n} {-127*vfs/512}
+ {65.25*tclk-10n} {-127*vfs/512} {65.25*tclk} {1*vfs/512}
+ {66.25*tclk-10n} {1*vfs/512} {66.25*tclk} {-63*vfs/512}
+ {67.25*tclk-10n} {-63*vfs/512} {67.25*tclk} {-31*vfs/512}
+ {68.25*tclk-10n} {-31*vfs/512} {68.25*tclk} {-15*vfs/512}
+ {69.25*tclk-10n} {-15*vfs/512} {69.25*tclk} {-7*vfs/512}
+ {70.25*tclk-10n} {-7*vfs/512} {70.25*tclk} {-3*vfs/512}
+ {71.25*tclk-10n} {-3*vfs/512} {71.25*tclk} {-1*vfs/512}
+ {72*tclk} {-1*vfs/512} {72*tclk+10n} {191*vfs/512}
+ {74.25*tclk-10n} {191*vfs/512} {74.25*tclk} {63*vfs/512}
+ {75.25*tclk-10n} {63*vfs/512} {75.25*tclk} {-1*vfs/512}
+ {76.25*tclk-10n} {-1*vfs/512} {76.25*tclk} {31*vfs/512}
+ {77.25*tclk-10n} {31*vfs/512} {77.25*tclk} {15*vfs/512}
+ {78.25*tclk-10n} {15*vfs/512} {78.25*tclk} {7*vfs/512}
+ {79.25*tclk-10n} {7*vfs/512} {79.25*tclk} {3*vfs/512}
+ {80.25*tclk-10n} {3*vfs/512} {80.25*tclk} {1*vfs/512}
+ {81*tclk} {1*vfs/512} {81*tclk+10n} {-191*vfs/512}
+ {83.25*tclk-10n} {-191*vfs/512} {83.25*tclk} {-63*vfs/512}
+ {84.25*tclk-10n} {-63*vfs/512} {84.25*tclk} {1*vfs/512}
+ {85.25*tclk-10n} {1*vfs/512} {85.25*tclk} {-31*vfs/512}
+ {86.25*tclk-10n} {-31*vfs/512} {86.25*tclk} {-15*vfs/512}
+ {87.25*tclk-10n} {-15*vfs/512} {87.25*tclk} {-7*vfs/512}
+ {88.25*tclk-10n} {-7*vfs/512} {88.25*tclk} {-3*vfs/512}
+ {89.25*tclk-10n} {-3*vfs/512} {89.25*tclk} {-1*vfs/512}
+ {90*tclk} {-1*vfs/512} {90*tclk+10n} {223*vfs/512}
+ {92.25*tclk-10n} {223*vfs/512} {92.25*tclk} {95*vfs/512}
+ {93.25*tclk-10n} {95*vfs/512} {93.25*tclk} {31*vfs/512}
+ {94.25*tclk-10n} {31*vfs/512} {94.25*tclk} {-1*vfs/512}
+ {95.25*tclk-10n} {-1*vfs/512} {95.25*tclk} {15*vfs/512}
+ {96.25*tclk-10n} {15*vfs/512} {96.25*tclk} {7*vfs/512}
+ {97.25*tclk-10n} {7*vfs/512} {97.25*tclk} {3*vfs/512}
+ {98.25*tclk-10n} {3*vfs/512} {98.25*tclk} {1*vfs/512}
+ {99*tclk} {1*vfs/512} {99*tclk+10n} {-223*vfs/512}
+ {101.25*tclk-10n} {-223*vfs/512} {101.25*tclk} {-95*vfs/512}
+ {102.25*tclk-10n} {-95*vfs/512} {102.25*tclk} {-31*vfs/512}
+ {103.25*tclk-10n} {-31*vfs/512} {103.25*tclk} {1*vfs/512}
+ {104.25*tclk-10n} {1*vfs/512} {104.25*tclk} {-15*vfs/512}
+ {105.25*tclk-10n} {-15*vfs/512} {105.25*tclk} {-7*vfs/512}
+ {106.25*tclk-10n} {-7*vfs/512} {106.25*tclk} {-3*vfs/512}
+ {107.25*tclk-10n} {-3*vfs/512} {107.25*tclk} {-1*vfs/512}
+ )
esp srcp 0 vol = {vcm} + v(vid)/2
esn srcn 0 vol = {vcm} - v(vid)/2
rsp srcp inp {rsource}
rsn srcn inn {rsource}
csp inp 0 {csource}
csn inn 0 {csource}

xdut vdd 0 clk en ibias inp inn outp outn comparator_800k
cp outp 0 {cload}
cn outn 0 {cload}

* Solver settings of the dynamic bench (CI budget, section Solver settings).
* With them alone, the schematic with an equalised precharge stopped on
* "timestep too small" at a clk edge, with a step of 2.5e-21 s, under one
* rounding step of the time. minbreak merges breakpoints closer than 1 ps.
.options klu rshunt=1e13 minbreak=1e-12
.tran 2n {108*tclk+20n}
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata residue.txt v(clk) v(en) v(outp) v(outn) v(vid) v(vdd) i(vdd) i(vclk) i(ven) i(vmeter)
.endc
