* ulumap top level
.subckt ulumap VDD VDDD VSS EN CLK H VG HD STB RUND VF END
xbias VDD VSS EN ibn ibp ibc rdy ulumap_bias
xclock VDD VSS VDDD ibc CLK EN rdy ph1 ph1b ph2 ph2b run runb STB RUND END ulumap_clockgen
xcore VDD VSS ibn ibp ph1 ph1b ph2 ph2b run runb H VF VG VG ulumap_core
xcomparator VDD VSS VDDD VG ph2 ph2b runb H HD ulumap_comparator

* wire estimates
xwen EN VSS cparasitic c=10f ; enable route from the pad
xwclk CLK VSS cparasitic c=10f ; clock route from the pad
xwph1 ph1 VSS cparasitic c=8f
xwph1b ph1b VSS cparasitic c=8f
xwph2 ph2 VSS cparasitic c=8f
xwph2b ph2b VSS cparasitic c=8f
xwrun run VSS cparasitic c=5f
xwrunb runb VSS cparasitic c=5f
xwibn ibn VSS cparasitic c=5f
xwibp ibp VSS cparasitic c=5f
.ends ulumap
