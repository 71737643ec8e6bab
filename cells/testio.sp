* test interface pads and reset

.subckt testio VDD12 VDD33 VOUT TCK TDIO PG VSS RSTN CLK TDI PGS C_DRV C_BUF C_MUX C_SEL0 C_SEL1 C_TDO C_TDOE
+ DRV BUFEN MUXEN SEL0 SEL1

* VOUT stays unconnected. The PG receiver is a plain VDD12 inverter whose
* only load on the VOUT domain is two gates, so normal mode draws nothing
* from VOUT beyond gate leakage.

* rail and pad pull-downs
* 500 kohm holds a floating pin at 0 V and costs 2.6 uA at 1.32 V in test
* mode. VDD33 gets 1 Mohm for the same cost at 3.63 V. Lengths assume
* rhigh at 1360 ohm/sq over an effective width of w - 0.04u.
xpd_vdd12 VDD12 VSS VSS rhigh w=0.5u l=169u
xpd_vdd33 VDD33 VSS VSS rhigh w=0.5u l=338u
xpd_tck TCK VSS VSS rhigh w=0.5u l=169u
xpd_tdio TDIO VSS VSS rhigh w=0.5u l=169u

* pad ESD
xesd_tck_up VDD12 TCK VSS diodevdd_2kv
xesd_tck_dn VDD12 TCK VSS diodevss_2kv
xesd_tdio_up VDD12 TDIO VSS diodevdd_2kv
xesd_tdio_dn VDD12 TDIO VSS diodevss_2kv

* power-on detector
* The divider holds k = 0.57 of VDD12 on a long-L NMOS against a resistor
* load. At this overdrive the NMOS threshold and mobility drifts nearly
* cancel, and the trip moves only 0.68 to 0.81 V over the corners.
xpor_r1 VDD12 por_x VSS rhigh w=1u l=300u
xpor_r2 por_x VSS VSS rhigh w=1u l=404u
xpor_rl VDD12 por_d VSS rhigh w=1u l=368u
xpor_n por_d por_x VSS VSS sg13_lv_nmos w=0.5u l=5u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* detector output
xpor_in1 por_ready por_d VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpor_ip1 por_ready por_d VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* reset delay, 650 kohm into 1.18 pF, about 1 us to the Schmitt threshold
xpor_rd por_ready por_dly VSS rhigh w=0.5u l=220u
xpor_cd por_dly VSS cap_cmim w=28u l=28u

* Schmitt trigger on the slow delay node, minimum devices
xpor_sp1 por_pm por_dly VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpor_sp2 por_sb por_dly por_pm VDD12 sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpor_sp3 por_pm por_sb VSS VDD12 sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpor_sn2 por_sb por_dly por_nm VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpor_sn1 por_nm por_dly VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpor_sn3 por_nm por_sb VDD12 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* reset out, sized for the bridge input and the wire to the controller
xpor_on RSTN por_sb VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpor_op RSTN por_sb VDD12 VDD12 sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* TCK receiver
* The first stage keeps the pad load small. The second stage, four times
* wider, also drives testdrive across the die.
xtck_n1 tck_b TCK VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xtck_p1 tck_b TCK VDD12 VDD12 sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xtck_n2 CLK tck_b VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xtck_p2 CLK tck_b VDD12 VDD12 sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* 20 fF wire estimate
xwire_clk CLK VSS cap_cmim w=3.7u l=3.7u

* TDIO receiver, small because TDI only feeds the controller
xtdi_n1 tdi_b TDIO VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xtdi_p1 tdi_b TDIO VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xtdi_n2 TDI tdi_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xtdi_p2 TDI tdi_b VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* TDIO driver inputs, minimum buffers so the bridges see one gate each
xtdo_n1 tdo_b C_TDO VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xtdo_p1 tdo_b C_TDO VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xtdo_n2 tdo_i tdo_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xtdo_p2 tdo_i tdo_b VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xtdoe_n1 tdoe_b C_TDOE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xtdoe_p1 tdoe_b C_TDOE VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xtdoe_n2 tdoe_i tdoe_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xtdoe_p2 tdoe_i tdoe_b VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* pull-up gate, NAND of data and enable
xtdo_gpn1 tdo_gp tdo_i tdo_gpm VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xtdo_gpn2 tdo_gpm tdoe_i VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xtdo_gpp1 tdo_gp tdo_i VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xtdo_gpp2 tdo_gp tdoe_i VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* pull-down gate, NOR of data and disable
xtdo_gnp1 tdo_gnm tdo_i VDD12 VDD12 sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xtdo_gnp2 tdo_gn tdoe_b tdo_gnm VDD12 sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xtdo_gnn1 tdo_gn tdo_i VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xtdo_gnn2 tdo_gn tdoe_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* TDIO output stage
* 16u/8u settles the 5 pF tester pin well inside half a 40 ns bit time.
xtdo_drvp TDIO tdo_gp VDD12 VDD12 sg13_lv_pmos w=16u l=0.13u ng=4 ad=2.72p as=4.08p pd=9.36u ps=14.04u
xtdo_drvn TDIO tdo_gn VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=4.68u ps=9.36u

* PG receiver
* PG swings to VOUT, at least 0.93 V while it is high, so a plain
* inverter resolves it against VDD12 up to 1.32 V. The input pair is thick
* oxide because lv gates leaked 0.12 nA from PG at fast_hot in normal mode.
xpg_n1 pg_b PG VSS VSS sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpg_p1 pg_b PG VDD12 VDD12 sg13_hv_pmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpg_n2 PGS pg_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpg_p2 PGS pg_b VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* control buffers
* The second stage, twice the first, drives the long control wires to
* testdrive, testmux and testbuf. Each wire carries a 20 fF estimate.
xdrv_n1 drv_b C_DRV VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdrv_p1 drv_b C_DRV VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdrv_n2 DRV drv_b VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdrv_p2 DRV drv_b VDD12 VDD12 sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xwire_drv DRV VSS cap_cmim w=3.7u l=3.7u

xbuf_n1 buf_b C_BUF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbuf_p1 buf_b C_BUF VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbuf_n2 BUFEN buf_b VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbuf_p2 BUFEN buf_b VDD12 VDD12 sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xwire_buf BUFEN VSS cap_cmim w=3.7u l=3.7u

xmux_n1 mux_b C_MUX VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmux_p1 mux_b C_MUX VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmux_n2 MUXEN mux_b VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmux_p2 MUXEN mux_b VDD12 VDD12 sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xwire_mux MUXEN VSS cap_cmim w=3.7u l=3.7u

xsel0_n1 sel0_b C_SEL0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsel0_p1 sel0_b C_SEL0 VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsel0_n2 SEL0 sel0_b VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsel0_p2 SEL0 sel0_b VDD12 VDD12 sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xwire_sel0 SEL0 VSS cap_cmim w=3.7u l=3.7u

xsel1_n1 sel1_b C_SEL1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsel1_p1 sel1_b C_SEL1 VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsel1_n2 SEL1 sel1_b VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsel1_p2 SEL1 sel1_b VDD12 VDD12 sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xwire_sel1 SEL1 VSS cap_cmim w=3.7u l=3.7u

.ends testio
