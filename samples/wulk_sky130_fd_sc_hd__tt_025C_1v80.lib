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
            capacitance : 0.0022712421282220377;
            rise_capacitance : 0.002495247898356901;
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
                    index_1("0.01, 0.0230506, 0.0531329, 0.12247399999999999, 0.282311, 0.650743, 1.5");
                    index_2("5e-04, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.04893274544450958, 0.05610730738111529, 0.07340194090938716, 0.11532346650188749, 0.21918329343804502, 0.4806190699219186, 1.1414368867681686", \
                        "0.05343541662557835, 0.060556281096056694, 0.07777328414007689, 0.11972100800717156, 0.22368410699996352, 0.485167419437185, 1.1459927114322843", \
                        "0.06379785451752455, 0.07080688663117457, 0.0878936348686858, 0.12986969250292635, 0.23407674622897712, 0.4957619652302128, 1.1566714746773814", \
                        "0.08058876248352914, 0.08766329548246127, 0.10483008010022622, 0.1467353228471244, 0.25107162449690185, 0.5130102483890496, 1.1740762692278093", \
                        "0.10050400258987979, 0.10783923230959956, 0.1249803713091313, 0.16693319091832592, 0.2715995687402527, 0.5336697834336177, 1.1949198742690827", \
                        "0.1157875549633307, 0.12434471800637968, 0.14240033135857627, 0.18419917214338477, 0.28858139637991526, 0.55126442956748, 1.2125999713493485", \
                        "0.10124337385100372, 0.1130237702014914, 0.1353850721661832, 0.17897265342613894, 0.2829790058811562, 0.5452772891682518, 1.207312775719092");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.12247399999999999, 0.282311, 0.650743, 1.5");
                    index_2("5e-04, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.021493510400300193, 0.03039819559482275, 0.05325081844008613, 0.11143711840963368, 0.2587173622443897, 0.6312456644563972, 1.573495854764493", \
                        "0.021497843222889713, 0.03040298044126842, 0.05325543318984397, 0.11143676221615346, 0.2587175119924442, 0.63124611690245, 1.5734971401804922", \
                        "0.02158131983575016, 0.030448309859877336, 0.05326607284719744, 0.11143746189742453, 0.2587180064206458, 0.6312455262415294, 1.5734966525116227", \
                        "0.022758747937963737, 0.0314274154358281, 0.05382133601647735, 0.11159609957211818, 0.25871810288729424, 0.6312465756910485, 1.5734980948195616", \
                        "0.025571937657483446, 0.03343449224070267, 0.05492000761915597, 0.11239053443700077, 0.25925227350049185, 0.631246674041197, 1.573497990841694", \
                        "0.03295033368418645, 0.03967717585079428, 0.058561385873715434, 0.11342833693364812, 0.2599253720843991, 0.6320720114091274, 1.573553659402723", \
                        "0.04755636623348142, 0.05457502776199897, 0.07071199313242713, 0.11883658664318639, 0.26116855426141466, 0.6329037727295386, 1.574523935683136");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.12247399999999999, 0.282311, 0.650743, 1.5");
                    index_2("5e-04, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.06273999894295099, 0.06745826568164823, 0.07729325103258078, 0.09771565899695876, 0.14385045429085447, 0.2576349528614841, 0.5449515873047119", \
                        "0.06794141288555045, 0.07264510410069437, 0.08246900657181691, 0.10289493331733017, 0.14903497129907914, 0.2628211740478912, 0.5501391067327088", \
                        "0.08160053542497293, 0.08627684649860036, 0.0960880668955284, 0.11654052427919134, 0.16271478094968103, 0.27652064620160643, 0.5638485402737902", \
                        "0.11418522919517067, 0.11888661127666991, 0.12876620344782339, 0.14934973963665119, 0.19564040875400618, 0.3095092522604057, 0.5968701334706428", \
                        "0.17321864932410444, 0.17892599478307183, 0.1902294748622069, 0.21242920430134746, 0.25989599257355617, 0.3737861270755622, 0.6611166438402193", \
                        "0.2672102677829406, 0.274847936569546, 0.2894197175307314, 0.31521629752335767, 0.36514919960743814, 0.4803180899801979, 0.7679207315953978", \
                        "0.4227762469275473, 0.43292242877211906, 0.4523310231302026, 0.4856617278161383, 0.5419606375267606, 0.6586522603628759, 0.9465691739490468");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.12247399999999999, 0.282311, 0.650743, 1.5");
                    index_2("5e-04, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.01471753549166789, 0.01846985501964359, 0.02739164705426503, 0.04914754632715515, 0.10546357128050633, 0.2525056402707788, 0.6271418307928208", \
                        "0.014733909866066073, 0.018485203221385128, 0.027402252751724688, 0.04915016554332261, 0.10546452635554011, 0.25250580047862686, 0.6271419786173218", \
                        "0.014771114778333013, 0.018543206225649155, 0.027448827689713812, 0.0491723660086982, 0.10546732984585938, 0.2525062283421778, 0.6271419556490125", \
                        "0.015373097847942682, 0.019047592563633378, 0.027800393049367957, 0.04934539308181727, 0.10551011181173259, 0.25250874925817984, 0.6271420020377546", \
                        "0.020825994619888034, 0.024341638311044224, 0.03253927030997128, 0.053086225868058536, 0.10730134318262041, 0.25268233438681326, 0.6271425016488211", \
                        "0.030547663735899178, 0.034705620221757306, 0.0430241201604332, 0.061643118260572394, 0.1125982938786981, 0.25547430246834524, 0.6278948820668536", \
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
            capacitance : 0.0030874360107651507;
            rise_capacitance : 0.0031702384997319842;
            fall_capacitance : 0.0030046335217983177;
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
                    index_1("0.01, 0.0230506, 0.0531329, 0.12247399999999999, 0.282311, 0.650743, 1.5");
                    index_2("5e-04, 0.00134725, 0.00363017, 0.00978149, 0.0263562, 0.0710169, 0.191355");
                    values("0.016853610805279095, 0.020565644430355037, 0.030012687499787218, 0.054543890967094756, 0.11986690835291713, 0.2954577231407538, 0.768405909629055", \
                        "0.022706714772279826, 0.026337046704982714, 0.035804786638311784, 0.06048965700294576, 0.12594867708014287, 0.30161034460414765, 0.7745885179673603", \
                        "0.03477190908060519, 0.039737750754235496, 0.04972664594681185, 0.07440330336337664, 0.1400160904703401, 0.31580135414889443, 0.7888400058631272", \
                        "0.0532580196867332, 0.06152144796775915, 0.07800244107328592, 0.10711067148525566, 0.17265546872947454, 0.34856336374492863, 0.8216999067715793", \
                        "0.08133938285292296, 0.09508042044434556, 0.12260843514072824, 0.1707084458615021, 0.24863086292185327, 0.4243370508845374, 0.8975180791051574", \
                        "0.12457408316603347, 0.1463892353760499, 0.1912440621360886, 0.27115570893675967, 0.3990604022134048, 0.5999876990735425, 1.0726477732433866", \
                        "0.19541122819461973, 0.22819652009959243, 0.29750354624461006, 0.42617012534263804, 0.6380633937337834, 0.962347643686456, 1.4779016912863439");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.12247399999999999, 0.282311, 0.650743, 1.5");
                    index_2("5e-04, 0.00134725, 0.00363017, 0.00978149, 0.0263562, 0.0710169, 0.191355");
                    values("0.011237944668607355, 0.015932298486777165, 0.02858330226026868, 0.06268541374187468, 0.15457477737020175, 0.4021739932453673, 1.0693322549753594", \
                        "0.01159780789443926, 0.015929776670541185, 0.02858815996416144, 0.06268551554531705, 0.15457435842142775, 0.40217417069886235, 1.0693323618009445", \
                        "0.01813441854322747, 0.020817131106350525, 0.030450790899773192, 0.06268419073838183, 0.15457435313813417, 0.40217421252234664, 1.0693323213375783", \
                        "0.030419772532323686, 0.03512921055962372, 0.04508126365857171, 0.06908075624282531, 0.15457413955680288, 0.4021742083446031, 1.06933229367915", \
                        "0.052900730988455845, 0.0606165829223284, 0.07588630639800245, 0.10368380497337769, 0.16907300035158632, 0.40217383616481617, 1.0693323720345698", \
                        "0.0907379413371002, 0.10406094441726296, 0.13027906214084645, 0.17476163436188832, 0.24802408525114736, 0.4294851171443216, 1.0693323679306126", \
                        "0.15633265370144384, 0.177462877717699, 0.22138516563867033, 0.2982222041018746, 0.41636628201208686, 0.6031825643486322, 1.1143855473814892");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.12247399999999999, 0.282311, 0.650743, 1.5");
                    index_2("5e-04, 0.00134725, 0.00363017, 0.00978149, 0.0263562, 0.0710169, 0.191355");
                    values("0.02062023349269016, 0.02527785176072671, 0.037094079309007245, 0.06743516564422897, 0.14775613696512188, 0.3633941377068599, 0.9440879270775875", \
                        "0.02451690354999669, 0.029167316956068057, 0.041158431592971445, 0.07186699652800177, 0.15248097755551265, 0.36826310867603446, 0.949016414048103", \
                        "0.03344784600216288, 0.039216342639039274, 0.051558754403199666, 0.08244357762659711, 0.1634543298622722, 0.3795039090115365, 0.960379848903019", \
                        "0.04516363374183157, 0.0540887310088253, 0.07283862756846547, 0.10802865250323593, 0.1891197126252507, 0.40550482688473843, 0.986594775027341", \
                        "0.05800289572640719, 0.07193849845764337, 0.10112491380261722, 0.15551706895421655, 0.2497096324951287, 0.4658847215090206, 1.0471515340234856", \
                        "0.06668682673600769, 0.08811710523460478, 0.13329161579737142, 0.21785583211818169, 0.3631363292914827, 0.6069988600824784, 1.187389464369542", \
                        "0.05803036254066623, 0.0901540803332805, 0.1584680883204037, 0.28827663343339865, 0.5137075874220202, 0.8854050254365203, 1.513725191965161");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.12247399999999999, 0.282311, 0.650743, 1.5");
                    index_2("5e-04, 0.00134725, 0.00363017, 0.00978149, 0.0263562, 0.0710169, 0.191355");
                    values("0.012191167610947917, 0.017527879665482013, 0.031916097841736525, 0.0706776028041176, 0.1751272247109017, 0.4565720576231584, 1.2149231737629074", \
                        "0.01226797306202359, 0.01753618226986, 0.03191842930928443, 0.07067869791293005, 0.17512770174930908, 0.4565725702263338, 1.2149234893636942", \
                        "0.017754759861998405, 0.021575086798216583, 0.033303554534497876, 0.07067752837670573, 0.17512777114467873, 0.45657243941944914, 1.2149234708944772", \
                        "0.029514719048733346, 0.035379799200750094, 0.04765929181180193, 0.07673601172848647, 0.17512776319892187, 0.45657221743226495, 1.2149234343727646", \
                        "0.049734383783728964, 0.05894096771621061, 0.07767178599814084, 0.11240462620863052, 0.19015184067360297, 0.45657243391316227, 1.214923491718792", \
                        "0.08418588931031974, 0.0986575717233279, 0.1281799293144331, 0.1816007914403648, 0.2733775971638093, 0.4861524462869791, 1.214923470732775", \
                        "0.14583959952775025, 0.16762391786637526, 0.2131837564392874, 0.2971130815105512, 0.43825020712609547, 0.6727522678216471, 1.265023375909854");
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
