* witness_edge: the macro's top level, wiring only

.subckt witness_edge vdd vss vccd vssd ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30 ph31 iref ifol ilat clk rst_n start awake dim thr0 thr1 flag_p flag_n pix0 pix1 pix2 pix3 pix4 valid busy mode0 mode1
xbias vdd vss iref ifol ilat pd vb_fol vb_lat vb_latp vb_bip vb_pre vb_thr bias
xarr vdd vss ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30 ph31 bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bp15 bp16 bp17 bp18 bp19 bp20 bp21 bp22 bp23 bp24 bp25 bp26 bp27 bp28 bp29 bp30 bp31 bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 bn12 bn13 bn14 bn15 bn16 bn17 bn18 bn19 bn20 bn21 bn22 bn23 bn24 bn25 bn26 bn27 bn28 bn29 bn30 bn31 vb_fol vb_lat vb_latp vb_bip pixel_array
xmux vdd vss bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bp15 bp16 bp17 bp18 bp19 bp20 bp21 bp22 bp23 bp24 bp25 bp26 bp27 bp28 bp29 bp30 bp31 bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 bn12 bn13 bn14 bn15 bn16 bn17 bn18 bn19 bn20 bn21 bn22 bn23 bn24 bn25 bn26 bn27 bn28 bn29 bn30 bn31 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 selb16 selb17 selb18 selb19 selb20 selb21 selb22 selb23 selb24 selb25 selb26 selb27 selb28 selb29 selb30 selb31 read_even read_odd line_p line_n mux
xpre vdd vss line_p line_n prp prn vb_pre pd preamp
xwin vdd vss prp prn strobe thr0 thr1 vb_thr pd up dn window
xpdg vdd vss pwr_en strobe_logic pd strobe pdgate
xlog vccd vssd clk rst_n start awake dim up dn sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 selb16 selb17 selb18 selb19 selb20 selb21 selb22 selb23 selb24 selb25 selb26 selb27 selb28 selb29 selb30 selb31 read_even read_odd strobe_logic pwr_en flag_p flag_n pix0 pix1 pix2 pix3 pix4 valid busy mode0 mode1 scan_logic

* estimated wire loads
* pixel outputs run about 100 um from the array's edge to the mux; the array's own wiring is in its extraction
cwbp0 bp0 vss 10f
cwbn0 bn0 vss 10f
cwbp1 bp1 vss 10f
cwbn1 bn1 vss 10f
cwbp2 bp2 vss 10f
cwbn2 bn2 vss 10f
cwbp3 bp3 vss 10f
cwbn3 bn3 vss 10f
cwbp4 bp4 vss 10f
cwbn4 bn4 vss 10f
cwbp5 bp5 vss 10f
cwbn5 bn5 vss 10f
cwbp6 bp6 vss 10f
cwbn6 bn6 vss 10f
cwbp7 bp7 vss 10f
cwbn7 bn7 vss 10f
cwbp8 bp8 vss 10f
cwbn8 bn8 vss 10f
cwbp9 bp9 vss 10f
cwbn9 bn9 vss 10f
cwbp10 bp10 vss 10f
cwbn10 bn10 vss 10f
cwbp11 bp11 vss 10f
cwbn11 bn11 vss 10f
cwbp12 bp12 vss 10f
cwbn12 bn12 vss 10f
cwbp13 bp13 vss 10f
cwbn13 bn13 vss 10f
cwbp14 bp14 vss 10f
cwbn14 bn14 vss 10f
cwbp15 bp15 vss 10f
cwbn15 bn15 vss 10f
cwbp16 bp16 vss 10f
cwbn16 bn16 vss 10f
cwbp17 bp17 vss 10f
cwbn17 bn17 vss 10f
cwbp18 bp18 vss 10f
cwbn18 bn18 vss 10f
cwbp19 bp19 vss 10f
cwbn19 bn19 vss 10f
cwbp20 bp20 vss 10f
cwbn20 bn20 vss 10f
cwbp21 bp21 vss 10f
cwbn21 bn21 vss 10f
cwbp22 bp22 vss 10f
cwbn22 bn22 vss 10f
cwbp23 bp23 vss 10f
cwbn23 bn23 vss 10f
cwbp24 bp24 vss 10f
cwbn24 bn24 vss 10f
cwbp25 bp25 vss 10f
cwbn25 bn25 vss 10f
cwbp26 bp26 vss 10f
cwbn26 bn26 vss 10f
cwbp27 bp27 vss 10f
cwbn27 bn27 vss 10f
cwbp28 bp28 vss 10f
cwbn28 bn28 vss 10f
cwbp29 bp29 vss 10f
cwbn29 bn29 vss 10f
cwbp30 bp30 vss 10f
cwbn30 bn30 vss 10f
cwbp31 bp31 vss 10f
cwbn31 bn31 vss 10f
cwsel0 sel0 vssd 15f
cwselb0 selb0 vssd 15f
cwsel1 sel1 vssd 15f
cwselb1 selb1 vssd 15f
cwsel2 sel2 vssd 15f
cwselb2 selb2 vssd 15f
cwsel3 sel3 vssd 15f
cwselb3 selb3 vssd 15f
cwsel4 sel4 vssd 15f
cwselb4 selb4 vssd 15f
cwsel5 sel5 vssd 15f
cwselb5 selb5 vssd 15f
cwsel6 sel6 vssd 15f
cwselb6 selb6 vssd 15f
cwsel7 sel7 vssd 15f
cwselb7 selb7 vssd 15f
cwsel8 sel8 vssd 15f
cwselb8 selb8 vssd 15f
cwsel9 sel9 vssd 15f
cwselb9 selb9 vssd 15f
cwsel10 sel10 vssd 15f
cwselb10 selb10 vssd 15f
cwsel11 sel11 vssd 15f
cwselb11 selb11 vssd 15f
cwsel12 sel12 vssd 15f
cwselb12 selb12 vssd 15f
cwsel13 sel13 vssd 15f
cwselb13 selb13 vssd 15f
cwsel14 sel14 vssd 15f
cwselb14 selb14 vssd 15f
cwsel15 sel15 vssd 15f
cwselb15 selb15 vssd 15f
cwsel16 sel16 vssd 15f
cwselb16 selb16 vssd 15f
cwsel17 sel17 vssd 15f
cwselb17 selb17 vssd 15f
cwsel18 sel18 vssd 15f
cwselb18 selb18 vssd 15f
cwsel19 sel19 vssd 15f
cwselb19 selb19 vssd 15f
cwsel20 sel20 vssd 15f
cwselb20 selb20 vssd 15f
cwsel21 sel21 vssd 15f
cwselb21 selb21 vssd 15f
cwsel22 sel22 vssd 15f
cwselb22 selb22 vssd 15f
cwsel23 sel23 vssd 15f
cwselb23 selb23 vssd 15f
cwsel24 sel24 vssd 15f
cwselb24 selb24 vssd 15f
cwsel25 sel25 vssd 15f
cwselb25 selb25 vssd 15f
cwsel26 sel26 vssd 15f
cwselb26 selb26 vssd 15f
cwsel27 sel27 vssd 15f
cwselb27 selb27 vssd 15f
cwsel28 sel28 vssd 15f
cwselb28 selb28 vssd 15f
cwsel29 sel29 vssd 15f
cwselb29 selb29 vssd 15f
cwsel30 sel30 vssd 15f
cwselb30 selb30 vssd 15f
cwsel31 sel31 vssd 15f
cwselb31 selb31 vssd 15f
cwreadeven read_even vssd 15f
cwreadodd read_odd vssd 15f
* The half-lines along the 1 mm array are counted in the mux. Its read switches sit beside the
* preamp, and about 100 um of line is left to its gates.
cwlinep line_p vss 10f
cwlinen line_n vss 10f
cwprp prp vss 5f
cwprn prn vss 5f
cwup up vssd 5f
cwdn dn vssd 5f
cwstb strobe_logic vssd 10f
* pdgate sits beside the window; pd runs from it to the bias block and the preamp
cwen pwr_en vssd 10f
cwpd pd vss 15f
cwpre vb_pre vss 10f
cwthr vb_thr vss 10f
.ends witness_edge
