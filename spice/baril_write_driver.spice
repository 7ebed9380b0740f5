* baril_write_driver: data flip-flop on DCLK and gated bitline pull-downs

.subckt baril_write_driver BL BLB D DCLK WP VDD VSS

* clock phases
XCKN1 clkb DCLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XCKP1 clkb DCLK VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XCKN2 clk clkb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XCKP2 clk clkb VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u

* data input
XDN db D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XDP db D VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u

* master, transparent while DCLK is low
XM1N db clkb master VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XM1P db clk master VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XM2N masterb master VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XM2P masterb master VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XM3N masterf masterb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XM3P masterf masterb VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XM4N masterf clk master VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XM4P masterf clkb master VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u

* slave, transparent while DCLK is high
XS1N masterb clk slave VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XS1P masterb clkb slave VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XS2N datab slave VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XS2P datab slave VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XS3N slavef datab VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XS3P slavef datab VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XS4N slavef clkb slave VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XS4P slavef clk slave VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u

* true data
XQN data datab VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XQP data datab VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u

* BL gate, AND(not data, WP)
XABLN1 nandbl datab andbl VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.114p pd=1.88u ps=0.38u
XABLN2 andbl WP VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.114p as=0.204p pd=0.38u ps=1.88u
XABLP1 nandbl datab VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XABLP2 nandbl WP VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XGBLN gatebl nandbl VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XGBLP gatebl nandbl VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u

* BLB gate, AND(data, WP)
XABLBN1 nandblb data andblb VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.114p pd=1.88u ps=0.38u
XABLBN2 andblb WP VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.114p as=0.204p pd=0.38u ps=1.88u
XABLBP1 nandblb data VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XABLBP2 nandblb WP VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XGBLBN gateblb nandblb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XGBLBP gateblb nandblb VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u

* Bitline pull-downs. WP and the gated data each drive one device of the stack, so that
* outside a write two off devices stand in series between every bitline and VSS. At 0.8 um
* the stack flips the cell 0.40 ns after the word line at the slow corner. It leaks 1.2 nA
* a bitline at the fast corner, a fifth of one device alone (tables/ioff_fast.csv,
* L = 0.13 um), so the 16 columns draw about 40 nA from the held bitlines in retention.
XWBL BL WP stackbl VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.152p pd=2.28u ps=0.38u
XDBL stackbl gatebl VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.152p as=0.272p pd=0.38u ps=2.28u
XWBLB BLB WP stackblb VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.152p pd=2.28u ps=0.38u
XDBLB stackblb gateblb VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.152p as=0.272p pd=0.38u ps=2.28u

.ends baril_write_driver
