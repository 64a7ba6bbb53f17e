library ("wulk_sky130_fd_sc_hd__tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit(1, "pf");
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        temperature : 25;
        voltage : 1.8;
        tree_type : "balanced_tree";
    }
    voltage_map("KAPWR", 1.8);
    voltage_map("VGND", 0);
    voltage_map("VNB", 0);
    voltage_map("VPB", 1.8);
    voltage_map("VPWR", 1.8);
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("1, 2");
        index_2("1, 2");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        driver_waveform_name : "ramp";
        index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.5, 0.6507428, 1.5");
        index_2("0, 0.5, 1");
        values("0, 0.0083333333, 0.016666667", \
            "0, 0.019208818, 0.038417635", \
            "0, 0.04427744, 0.088554881", \
            "0, 0.10206207, 0.20412415", \
            "0, 0.23525901, 0.47051801", \
            "0, 0.41666667, 0.83333333", \
            "0, 0.54228568, 1.0845714", \
            "0, 1.25, 2.5");
    }
    cell ("sky130_fd_sc_hd__lpflow_clkbufkapwr_1") {
        area : 3.7536;
        cell_leakage_power : 0.00032851356181902;
        leakage_power () {
            when : "!A";
            value : 0.00032851354014702;
        }
        leakage_power () {
            when : "A";
            value : 0.00032851358349102004;
        }
        pg_pin ("KAPWR") {
            pg_type : "backup_power";
            voltage_name : "KAPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0022712421282215746;
            rise_capacitance : 0.0024952478983559755;
            fall_capacitance : 0.002047236358087174;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            max_capacitance : 0.13093;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            power_down_function : "(!KAPWR+VGND)";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.12247399999999999, 0.282311, 0.46652699999999997, 0.650743, 1.0753715, 1.5");
                    index_2("5e-04, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.04893274544450958, 0.05610730738111529, 0.07340194090938716, 0.11532346650188749, 0.21918329343804502, 0.4806190699219186, 1.1414368867681686", \
                        "0.05343541662557835, 0.060556281096056694, 0.07777328414007689, 0.11972100800717156, 0.22368410699996352, 0.485167419437185, 1.1459927114322843", \
                        "0.06379785451752455, 0.07080688663117457, 0.0878936348686858, 0.12986969250292635, 0.23407674622897712, 0.4957619652302128, 1.1566714746773814", \
                        "0.08058876248352914, 0.08766329548246127, 0.10483008010022622, 0.1467353228471244, 0.25107162449690185, 0.5130102483890496, 1.1740762692278093", \
                        "0.10050400259008922, 0.10783923230959956, 0.1249803713091313, 0.16693319091832592, 0.2715995687402527, 0.5336697834336177, 1.1949198742690827", \
                        "0.11129931140159958, 0.1191704758139344, 0.13665189039128453, 0.17845086021635936, 0.2830160518794741, 0.5454422927357011, 1.20676549790483", \
                        "0.1157875549633307, 0.12434471800637968, 0.14240033135857627, 0.18419917214338477, 0.28858139637991526, 0.55126442956748, 1.2125999713493485", \
                        "0.11344677927965284, 0.12370715493641919, 0.14371587483021656, 0.1860575573511569, 0.29014320156200296, 0.5525937982935168, 1.2144170030948356", \
                        "0.10124337385100372, 0.1130237702014914, 0.1353850721661832, 0.17897265342613894, 0.2829790058811562, 0.5452772891682518, 1.207312775719092");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.12247399999999999, 0.282311, 0.46652699999999997, 0.650743, 1.0753715, 1.5");
                    index_2("5e-04, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.021493510400300193, 0.03039819559482275, 0.05325081844008613, 0.11143711840963368, 0.2587173622443897, 0.6312456644563972, 1.573495854764493", \
                        "0.021497843222889713, 0.03040298044126842, 0.05325543318984397, 0.11143676221615346, 0.2587175119924442, 0.63124611690245, 1.5734971401804922", \
                        "0.02158131983575016, 0.030448309859877336, 0.05326607284719744, 0.11143746189742453, 0.2587180064206458, 0.6312455262415294, 1.5734966525116227", \
                        "0.022758747937963737, 0.0314274154358281, 0.05382133601647735, 0.11159609957211818, 0.25871810288729424, 0.6312465756910485, 1.5734980948195616", \
                        "0.025571937657483446, 0.03343449224070267, 0.05492000761915597, 0.11239053443700077, 0.25925227350049185, 0.631246674041197, 1.573497990841694", \
                        "0.029256954337754073, 0.0364036256520758, 0.05653398241147401, 0.11280167512787424, 0.2597716637762415, 0.6317091343072104, 1.5734980917622892", \
                        "0.03295033368418645, 0.03967717585079428, 0.058561385873715434, 0.11342833693364812, 0.2599253720843991, 0.6320720114091274, 1.573553659402723", \
                        "0.04077242573028695, 0.047345036357647356, 0.0642881749898805, 0.11563723723659754, 0.26037629776275717, 0.632657003265921, 1.574124119570291", \
                        "0.04755636623348142, 0.05457502776199897, 0.07071199313242713, 0.11883658664318639, 0.26116855426141466, 0.6329037727295386, 1.574523935683136");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.12247399999999999, 0.282311, 0.46652699999999997, 0.650743, 1.0753715, 1.5");
                    index_2("5e-04, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.06273999894295099, 0.06745826568164823, 0.07729325103258078, 0.09771565899695876, 0.14385045429085447, 0.2576349528614841, 0.5449515873047119", \
                        "0.06794141288555045, 0.07264510410069437, 0.08246900657181691, 0.10289493331733017, 0.14903497129907914, 0.2628211740478912, 0.5501391067327088", \
                        "0.08160053542497293, 0.08627684649860036, 0.0960880668955284, 0.11654052427919134, 0.16271478094968103, 0.27652064620160643, 0.5638485402737902", \
                        "0.11418522919517067, 0.11888661127666991, 0.12876620344782339, 0.14934973963665119, 0.19564040875400618, 0.3095092522604057, 0.5968701334706428", \
                        "0.17321864932410444, 0.17892599478307183, 0.1902294748622069, 0.21242920430134746, 0.25989599257355617, 0.3737861270755622, 0.6611166438402193", \
                        "0.22440811176393133, 0.23118712144880219, 0.2441987168939456, 0.268145986053991, 0.3168634287055114, 0.431741384290934, 0.7189087148810093", \
                        "0.2672102677829406, 0.274847936569546, 0.2894197175307314, 0.31521629752335767, 0.36514919960743814, 0.4803180899801979, 0.7679207315953978", \
                        "0.35044806763776, 0.35953735238398593, 0.37688101618733805, 0.40678165666896066, 0.45977343152662026, 0.575504140602356, 0.8638192106412126", \
                        "0.4227762469275473, 0.43292242877211906, 0.4523310231302026, 0.4856617278161383, 0.5419606375267606, 0.6586522603628759, 0.9465691739490468");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.12247399999999999, 0.282311, 0.46652699999999997, 0.650743, 1.0753715, 1.5");
                    index_2("5e-04, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.01471753549166789, 0.01846985501964359, 0.02739164705426503, 0.04914754632715515, 0.10546357128050633, 0.2525056402707788, 0.6271418307928208", \
                        "0.014733909866066073, 0.018485203221385128, 0.027402252751724688, 0.04915016554332261, 0.10546452635554011, 0.25250580047862686, 0.6271419786173218", \
                        "0.014771114778333013, 0.018543206225649155, 0.027448827689713812, 0.0491723660086982, 0.10546732984585938, 0.2525062283421778, 0.6271419556490125", \
                        "0.015373097847942682, 0.019047592563633378, 0.027800393049367957, 0.04934539308181727, 0.10551011181173259, 0.25250874925817984, 0.6271420020377546", \
                        "0.020825994619888034, 0.024341638311044224, 0.03253927030997128, 0.053086225868058536, 0.10730134318262041, 0.25268233438681326, 0.6271425016488211", \
                        "0.026164192219822812, 0.029937684312533838, 0.03795699022066177, 0.057308396957840624, 0.11021926531479598, 0.2540975438995668, 0.6271706575778068", \
                        "0.030547663735899178, 0.034705620221757306, 0.0430241201604332, 0.061643118260572394, 0.1125982938786981, 0.25547430246834524, 0.6278948820668536", \
                        "0.03842681593160991, 0.043325371492886414, 0.052783897986813925, 0.07117187394088709, 0.11857885120049039, 0.25745439473418924, 0.629361941994363", \
                        "0.04459450599731704, 0.050048144880289754, 0.06051694539679321, 0.07970094971033079, 0.1248429861633403, 0.2595683057762585, 0.6304941648963607");
                }
            }
        }
        driver_waveform_rise : "ramp";
        driver_waveform_fall : "ramp";
        leakage_current () {
            when : "!A";
            pg_current ("KAPWR") {
                value : 1.801899317e-10;
            }
            pg_current ("VGND") {
                value : -1.80143062e-10;
            }
            pg_current ("VNB") {
                value : -2.417436515e-12;
            }
            pg_current ("VPB") {
                value : 2.317590564e-12;
            }
            pg_current ("VPWR") {
                value : 0;
            }
        }
        leakage_current () {
            when : "A";
            pg_current ("KAPWR") {
                value : 1.801899558e-10;
            }
            pg_current ("VGND") {
                value : -1.801430613e-10;
            }
            pg_current ("VNB") {
                value : -2.417436515e-12;
            }
            pg_current ("VPB") {
                value : 2.317590564e-12;
            }
            pg_current ("VPWR") {
                value : 0;
            }
        }
    }
    cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_1") {
        area : 3.7536;
        cell_leakage_power : 0.0006701580058113;
        leakage_power () {
            when : "!A";
            value : 5.84589017826e-05;
        }
        leakage_power () {
            when : "A";
            value : 0.0012818571098400001;
        }
        pg_pin ("KAPWR") {
            pg_type : "backup_power";
            voltage_name : "KAPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0030874360107642244;
            rise_capacitance : 0.003170238499730132;
            fall_capacitance : 0.003004633521798317;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.191355;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            power_down_function : "(!KAPWR+VGND)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.12247399999999999, 0.20239249999999998, 0.282311, 0.46652699999999997, 0.650743, 1.0753715, 1.5");
                    index_2("5e-04, 0.00134725, 0.00363017, 0.00670583, 0.00978149, 0.018068845, 0.0263562, 0.048686549999999995, 0.0710169, 0.13118595, 0.191355");
                    values("0.016853610805279095, 0.020565644430355037, 0.030012687499787218, 0.042342889714462144, 0.054543890967094756, 0.08724433794040846, 0.11986690835291713, 0.20767982893298262, 0.2954577231407538, 0.5319389395133473, 0.768405909629055", \
                        "0.022706714772279826, 0.026337046704982714, 0.035804786638311784, 0.048224874127703266, 0.06048965700294576, 0.09328232358552015, 0.12594867708014287, 0.21381223915883854, 0.30161034460414765, 0.5381132710919145, 0.7745885179673603", \
                        "0.03477190908060519, 0.039737750754235496, 0.04972664594681185, 0.06210992429866652, 0.07440330336337664, 0.10728761780964155, 0.1400160904703401, 0.22796464082734116, 0.31580135414889443, 0.5523474996320458, 0.7888400058631272", \
                        "0.0532580196867332, 0.06152144796775915, 0.07800244107328592, 0.09420564120849044, 0.10711067148525566, 0.13991294352489747, 0.17265546872947454, 0.2606765100804573, 0.34856336374492863, 0.585177063069132, 0.8216999067715793", \
                        "0.06874384573755225, 0.0800000875832412, 0.10245027203843436, 0.12437630275838016, 0.14173336324467278, 0.17788888299562927, 0.21054579272557203, 0.29851657739516024, 0.3864093517774985, 0.6230534639677318, 0.8595962301858846", \
                        "0.08133938285292296, 0.09508042044434556, 0.12260843514072824, 0.14949343780475827, 0.1707084458615021, 0.21447548723769055, 0.24863086292185327, 0.33647789640386266, 0.4243370508845374, 0.6609700536372617, 0.8975180791051574", \
                        "0.10494490314939646, 0.12322425500529306, 0.1603577873748095, 0.1969008298205756, 0.2257409142864464, 0.2849228282466189, 0.33030884944184696, 0.4243258455624604, 0.5120213483295609, 0.7485100245967498, 0.9850225623498429", \
                        "0.12457408316603347, 0.1463892353760499, 0.1912440621360886, 0.23583306712614938, 0.27115570893675967, 0.3436482630665395, 0.3990604022134048, 0.5110299340741188, 0.5999876990735425, 0.836225271035757, 1.0726477732433866", \
                        "0.16262092111344048, 0.19064302168178876, 0.24928814061956123, 0.3087214728998097, 0.356333070517528, 0.45467401758244524, 0.5298922828609476, 0.6809634927629516, 0.7953355871927783, 1.0389578599128273, 1.2750356724855323", \
                        "0.19541122819461973, 0.22819652009959243, 0.29750354624461006, 0.368637253308136, 0.42617012534263804, 0.5459950697828032, 0.6380633937337834, 0.8229427562930239, 0.962347643686456, 1.242160809428018, 1.4779016912863439");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.12247399999999999, 0.20239249999999998, 0.282311, 0.46652699999999997, 0.650743, 1.0753715, 1.5");
                    index_2("5e-04, 0.00134725, 0.00363017, 0.00670583, 0.00978149, 0.018068845, 0.0263562, 0.048686549999999995, 0.0710169, 0.13118595, 0.191355");
                    values("0.011237944668607355, 0.015932298486777165, 0.02858330226026868, 0.045634647075477514, 0.06268541374187468, 0.10862975510696656, 0.15457477737020175, 0.2783739997563996, 0.4021739932453673, 0.7357530003237681, 1.0693322549753594", \
                        "0.01159780789443926, 0.015929776670541185, 0.02858815996416144, 0.04563632231139782, 0.06268551554531705, 0.1086301321811266, 0.15457435842142775, 0.27837461988892703, 0.40217417069886235, 0.7357530897960735, 1.0693323618009445", \
                        "0.01813441854322747, 0.020817131106350525, 0.030450790899773192, 0.04588744087622157, 0.06268419073838183, 0.10863038022538965, 0.15457435313813417, 0.27837475037374376, 0.40217421252234664, 0.7357531005738133, 1.0693323213375783", \
                        "0.030419772532323686, 0.03512921055962372, 0.04508126365857171, 0.05605912373743788, 0.06908075624282531, 0.10978769717225244, 0.15457413955680288, 0.27837463916682287, 0.4021742083446031, 0.7357530955528535, 1.06933229367915", \
                        "0.04245288566297815, 0.048694026573416434, 0.061338651616707235, 0.07434308290926539, 0.08512575745672549, 0.11907554728451596, 0.15883247976302417, 0.2783748255965478, 0.4021741713249322, 0.7357529373498066, 1.0693322546713555", \
                        "0.052900730988455845, 0.0606165829223284, 0.07588630639800245, 0.09113088872923997, 0.10368380497337769, 0.13369408463611587, 0.16907300035158632, 0.28022788866213616, 0.40217383616481617, 0.735753020480641, 1.0693323720345698", \
                        "0.07330334446976652, 0.08407400794319346, 0.10509139577777167, 0.1253160357334126, 0.14142031682329795, 0.17587105813124213, 0.2049283939747514, 0.2991964918394741, 0.4090312206414457, 0.7357530337311893, 1.0693323718306433", \
                        "0.0907379413371002, 0.10406094441726296, 0.13027906214084645, 0.1552453158133251, 0.17476163436188832, 0.21546136461548196, 0.24802408525114736, 0.33049354716141355, 0.4294851171443216, 0.7371705409968943, 1.0693323679306126", \
                        "0.12546191865234324, 0.14327748452394454, 0.17942516408547318, 0.2142625749533487, 0.2411753869141069, 0.2955972686867045, 0.33750323799990795, 0.42573815601589765, 0.5055777294064518, 0.7715994386805501, 1.0771628795372168", \
                        "0.15633265370144384, 0.177462877717699, 0.22138516563867033, 0.26462462721635194, 0.2982222041018746, 0.3655536159313362, 0.41636628201208686, 0.520404180443224, 0.6031825643486322, 0.8353622483054454, 1.1143855473814892");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.12247399999999999, 0.20239249999999998, 0.282311, 0.46652699999999997, 0.650743, 1.0753715, 1.5");
                    index_2("5e-04, 0.00134725, 0.00363017, 0.00670583, 0.00978149, 0.018068845, 0.0263562, 0.048686549999999995, 0.0710169, 0.13118595, 0.191355");
                    values("0.02062023349269016, 0.02527785176072671, 0.037094079309007245, 0.05238096823562741, 0.06743516564422897, 0.10766865424380243, 0.14775613696512188, 0.25560777262600426, 0.3633941377068599, 0.6537537963851993, 0.9440879270775875", \
                        "0.02451690354999669, 0.029167316956068057, 0.041158431592971445, 0.056667243861366706, 0.07186699652800177, 0.11230135456028423, 0.15248097755551265, 0.260435268722227, 0.36826310867603446, 0.6586659396147728, 0.949016414048103", \
                        "0.03344784600216288, 0.039216342639039274, 0.051558754403199666, 0.06712511666848689, 0.08244357762659711, 0.12312823015096398, 0.1634543298622722, 0.2715950132473972, 0.3795039090115365, 0.6699948582710619, 0.960379848903019", \
                        "0.04516363374183157, 0.0540887310088253, 0.07283862756846547, 0.09215753085040407, 0.10802865250323593, 0.1486945872363669, 0.1891197126252507, 0.2974746407536358, 0.40550482688473843, 0.6961457732984953, 0.986594775027341", \
                        "0.05298049968865672, 0.06465439405519577, 0.0891037487894776, 0.11421413932561902, 0.13476213061107853, 0.17890531579715252, 0.2192068708709467, 0.32754512691669885, 0.43562145444049283, 0.7263535795439682, 1.016850792276157", \
                        "0.05800289572640719, 0.07193849845764337, 0.10112491380261722, 0.13105896029701472, 0.15551706895421655, 0.2077722033186141, 0.2497096324951287, 0.35784168570807307, 0.4658847215090206, 0.7566316731532355, 1.0471515340234856", \
                        "0.06430275162518989, 0.08241078722717626, 0.12045289427719406, 0.1595185120143447, 0.19140724805784537, 0.2593711440279919, 0.3133748988063572, 0.42839763286646204, 0.536139009270074, 0.8266767766100982, 1.117160589405281", \
                        "0.06668682673600769, 0.08811710523460478, 0.13329161579737142, 0.17982826753431536, 0.21785583211818169, 0.29886680143002664, 0.3631363292914827, 0.497759062197568, 0.6069988600824784, 0.8970511321685175, 1.187389464369542", \
                        "0.0650054801256753, 0.09242291691332587, 0.1505283340717764, 0.21079323372127046, 0.2602467698516142, 0.365836545852839, 0.4495877805332721, 0.6245379557366294, 0.7618120661880452, 1.0603990283760016, 1.3500526744833956", \
                        "0.05803036254066623, 0.0901540803332805, 0.1584680883204037, 0.2296463870709559, 0.28827663343339865, 0.4138922808129224, 0.5137075874220202, 0.7221488394765173, 0.8854050254365203, 1.2248469224454803, 1.513725191965161");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.12247399999999999, 0.20239249999999998, 0.282311, 0.46652699999999997, 0.650743, 1.0753715, 1.5");
                    index_2("5e-04, 0.00134725, 0.00363017, 0.00670583, 0.00978149, 0.018068845, 0.0263562, 0.048686549999999995, 0.0710169, 0.13118595, 0.191355");
                    values("0.012191167610947917, 0.017527879665482013, 0.031916097841736525, 0.05129404623197151, 0.0706776028041176, 0.12290150401480283, 0.1751272247109017, 0.3158499633085607, 0.4565720576231584, 0.8357477063402241, 1.2149231737629074", \
                        "0.01226797306202359, 0.01753618226986, 0.03191842930928443, 0.05129651657109898, 0.07067869791293005, 0.1229024342482506, 0.17512770174930908, 0.31584964411705624, 0.4565725702263338, 0.8357477603564832, 1.2149234893636942", \
                        "0.017754759861998405, 0.021575086798216583, 0.033303554534497876, 0.051387774553338914, 0.07067752837670573, 0.12290277152259892, 0.17512777114467873, 0.3158497425368888, 0.45657243941944914, 0.8357478880938028, 1.2149234708944772", \
                        "0.029514719048733346, 0.035379799200750094, 0.04765929181180193, 0.06132688845676339, 0.07673601172848647, 0.12386210319314475, 0.17512776319892187, 0.315849811476579, 0.45657221743226495, 0.8357479032544989, 1.2149234343727646", \
                        "0.04038774134127498, 0.04805030798412051, 0.06377665102602219, 0.07997255697004306, 0.09345403534785214, 0.13342569914322905, 0.1793208304479864, 0.3158496153765317, 0.45657259560535557, 0.8357478801540675, 1.214923447153231", \
                        "0.049734383783728964, 0.05894096771621061, 0.07767178599814084, 0.09671179125736042, 0.11240462620863052, 0.14888517364448692, 0.19015184067360297, 0.31768333472333915, 0.45657243391316227, 0.8357477380823193, 1.214923491718792", \
                        "0.06815756971718533, 0.08029109565747722, 0.10491151825355956, 0.12960685418557605, 0.14967675188306812, 0.19289363551525823, 0.22850916636964583, 0.3380839422109911, 0.46390079621058444, 0.8357479205255917, 1.2149233732228668", \
                        "0.08418588931031974, 0.0986575717233279, 0.1281799293144331, 0.1577335362941265, 0.1816007914403648, 0.23246656293484683, 0.2733775971638093, 0.3718226754308789, 0.4861524462869791, 0.8372920905454494, 1.214923470732775", \
                        "0.11666473774539031, 0.13527661349182132, 0.17378795250704984, 0.2126414275180019, 0.24394401760070286, 0.3099589555960676, 0.36226318527901624, 0.4732234613442564, 0.5685201850035462, 0.8752680992139386, 1.2237395892655776", \
                        "0.14583959952775025, 0.16762391786637526, 0.2131837564392874, 0.2595908448740432, 0.2971130815105512, 0.3760915455034904, 0.43825020712609547, 0.5686656158924481, 0.6727522678216471, 0.9448241074444068, 1.265023375909854");
                }
            }
        }
        driver_waveform_rise : "ramp";
        driver_waveform_fall : "ramp";
        leakage_current () {
            when : "!A";
            pg_current ("KAPWR") {
                value : 3.247716766e-11;
            }
            pg_current ("VGND") {
                value : -3.019023804e-11;
            }
            pg_current ("VNB") {
                value : -2.287029392e-12;
            }
            pg_current ("VPB") {
                value : 0;
            }
            pg_current ("VPWR") {
                value : 0;
            }
        }
        leakage_current () {
            when : "A";
            pg_current ("KAPWR") {
                value : 1.444858063e-10;
            }
            pg_current ("VGND") {
                value : -7.121547119e-10;
            }
            pg_current ("VNB") {
                value : -1.987620243e-20;
            }
            pg_current ("VPB") {
                value : 5.676570325e-10;
            }
            pg_current ("VPWR") {
                value : 0;
            }
        }
    }
}
