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
        cell_leakage_power : 0.00100814747175846;
        leakage_power () {
            when : "!A";
            value : 0.00100814200737876;
        }
        leakage_power () {
            when : "A";
            value : 0.00100815293613816;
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
            capacitance : 0.0022650322255437193;
            rise_capacitance : 0.002440764584725776;
            fall_capacitance : 0.002089299866361663;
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
                    index_1("0.01, 0.0230506, 0.0531329, 0.12247399999999999, 0.282311, 0.650743, 1.0753715, 1.5");
                    index_2("5e-04, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.05219645463035906, 0.05900741068829902, 0.07509432129596313, 0.11418656734737234, 0.21218608067687872, 0.4601641875148198, 1.0877269441535216", \
                        "0.05674643128815286, 0.06353558563634241, 0.07963173657461482, 0.11883673921864592, 0.21693056467326943, 0.4649219123362492, 1.0924746160783245", \
                        "0.06754849186634466, 0.07429119717995698, 0.09039606866727705, 0.12978521915417499, 0.2281327932559881, 0.47624538147640444, 1.10382574492429", \
                        "0.08648024481299646, 0.09340276849247565, 0.10979031724734852, 0.1493012656423959, 0.24787330195726442, 0.49618157941869656, 1.123838424735138", \
                        "0.11121007815737366, 0.11852353678644237, 0.1351261189245752, 0.1749309025263121, 0.27402808285183855, 0.5224498657105513, 1.1501887546189136", \
                        "0.13798919748106112, 0.14674565936211442, 0.16463814372286772, 0.2046055635233742, 0.30349487094770355, 0.5526315577557835, 1.1803445687352387", \
                        "0.14965013463733887, 0.16018031666769, 0.18035753112223463, 0.22124888933162445, 0.3199212273746697, 0.5687618603629889, 1.196958934844567", \
                        "0.15203709668037274, 0.1640734783565615, 0.1867357922861518, 0.22924665381433285, 0.3279431060768465, 0.5766109946947312, 1.2049462933454884");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.12247399999999999, 0.282311, 0.650743, 1.0753715, 1.5");
                    index_2("5e-04, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.022001732783669972, 0.03047874337707151, 0.05238096421366007, 0.10858668019760921, 0.25123952332370414, 0.6120966485763522, 1.524811754506713", \
                        "0.022011592581626178, 0.030485688862409335, 0.05238332854198811, 0.10858700047658433, 0.2512402479503582, 0.6120969669400412, 1.524814507506817", \
                        "0.022087983259364112, 0.030534104468859218, 0.052401066362412256, 0.10858817314661684, 0.25124023057559985, 0.6120970499189329, 1.524814421039235", \
                        "0.02341118114876337, 0.031711676036168104, 0.053092238866075656, 0.10876155686054183, 0.25124077358178276, 0.612097124463889, 1.5248144882453234", \
                        "0.02660419251406295, 0.03410058899119917, 0.054529445013244686, 0.1097566777563803, 0.25185438040841307, 0.6120985815495512, 1.5248145114497877", \
                        "0.034559692787200266, 0.04109143352812763, 0.058928791873434125, 0.11109300596926017, 0.2525068615665666, 0.6130348325169556, 1.5248861295015868", \
                        "0.042449201859122696, 0.04911900303450176, 0.06535683409052767, 0.11382786900135046, 0.25298721593903223, 0.6135780775196656, 1.5255483438277186", \
                        "0.049090014963517455, 0.05635985504110061, 0.07219398634263614, 0.11757428222892075, 0.2539048880453234, 0.6137788187206378, 1.5259708155414318");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.12247399999999999, 0.282311, 0.650743, 1.0753715, 1.5");
                    index_2("5e-04, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.06395862236765676, 0.06912193566414156, 0.07994234280855168, 0.10274283674415531, 0.15512904005665146, 0.28516136959622623, 0.6136670374077058", \
                        "0.06892765348792096, 0.07408226931675521, 0.08491304197345954, 0.10774274456168775, 0.1601490391192081, 0.29018947948239415, 0.6186992898561142", \
                        "0.08183931751216834, 0.08696642282081321, 0.09780102978880181, 0.12068868668163767, 0.1731505779979132, 0.3032190711157147, 0.6317424919911621", \
                        "0.11209239870682812, 0.11729186168239575, 0.1282641977351491, 0.1513515253532731, 0.203964917143133, 0.33410715328327023, 0.6626677374702798", \
                        "0.16284395286442083, 0.16895692399430187, 0.18133844434293125, 0.20617270022060488, 0.26017920623068785, 0.3903583701112072, 0.7188921255407417", \
                        "0.23854520724034195, 0.24647283526150135, 0.2617419771720946, 0.28962816741397435, 0.3456838590545882, 0.47726478498043484, 0.8061756267093994", \
                        "0.30171807977084425, 0.3109986007500458, 0.3288804320073211, 0.36022694045261516, 0.41866006288060037, 0.5504621008480223, 0.8803447788982877", \
                        "0.3547630899148033, 0.3649985975922061, 0.3847875752598351, 0.41918941006886373, 0.48004697864598844, 0.612374492427045, 0.9417840734849853");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.12247399999999999, 0.282311, 0.650743, 1.0753715, 1.5");
                    index_2("5e-04, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093");
                    values("0.016194292995526233, 0.020524265749823634, 0.03083166155690977, 0.05613406139871876, 0.12170265871113468, 0.29212981482153494, 0.7255117355224765", \
                        "0.016201225159553197, 0.0205368597192889, 0.030839460707951977, 0.056127538240776355, 0.12170006105257777, 0.29213002357242596, 0.7255116345710202", \
                        "0.016250756238963087, 0.020589879709556322, 0.030876857040276498, 0.05613719218885211, 0.12169855672455988, 0.29212990917471043, 0.7255116329804677", \
                        "0.01713111151756675, 0.02128630938389348, 0.0313459573705687, 0.056356834929504836, 0.121748954399583, 0.2921322277008586, 0.7255117334252759", \
                        "0.02221526178919159, 0.0262962344418368, 0.035996050443814515, 0.06025472076479631, 0.12374662762923067, 0.29232239470607096, 0.7255118597577898", \
                        "0.03159081299258227, 0.03608571396997905, 0.04545603660759055, 0.06768195900995534, 0.128386016259863, 0.29523846603856824, 0.7263730074082088", \
                        "0.03904646192934432, 0.044255788226059134, 0.05447382701166943, 0.07582829788709783, 0.13314981357862474, 0.2967642664824168, 0.7279995735130049", \
                        "0.044801099333250265, 0.050534338678767284, 0.061670489038652514, 0.08314933756209403, 0.13796880967272843, 0.29822325363812524, 0.7291271038918535");
                }
            }
        }
        driver_waveform_rise : "ramp";
        driver_waveform_fall : "ramp";
        leakage_current () {
            when : "!A";
            pg_current ("KAPWR") {
                value : 5.577092607e-10;
            }
            pg_current ("VGND") {
                value : -5.577148157e-10;
            }
            pg_current ("VNB") {
                value : -2.373692958e-12;
            }
            pg_current ("VPB") {
                value : 2.369632268e-12;
            }
            pg_current ("VPWR") {
                value : 0;
            }
        }
        leakage_current () {
            when : "A";
            pg_current ("KAPWR") {
                value : 5.577188017e-10;
            }
            pg_current ("VGND") {
                value : -5.577148113e-10;
            }
            pg_current ("VNB") {
                value : -2.373692959e-12;
            }
            pg_current ("VPB") {
                value : 2.366162821e-12;
            }
            pg_current ("VPWR") {
                value : 0;
            }
        }
    }
    cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_1") {
        area : 3.7536;
        cell_leakage_power : 0.0015165931011289306;
        leakage_power () {
            when : "!A";
            value : 2.977774277186159e-05;
        }
        leakage_power () {
            when : "A";
            value : 0.0030034084594859995;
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
            capacitance : 0.003142500181413302;
            rise_capacitance : 0.0032509136670026396;
            fall_capacitance : 0.0030340866958239645;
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
                    index_1("0.01, 0.0230506, 0.0531329, 0.08780344999999999, 0.12247399999999999, 0.282311, 0.650743, 1.5");
                    index_2("5e-04, 0.00134725, 0.00363017, 0.00978149, 0.018068845, 0.0263562, 0.048686549999999995, 0.0710169, 0.191355");
                    values("0.017677681843933535, 0.021332790305571465, 0.03054134666757117, 0.05437199778042244, 0.08612536778092489, 0.1178025207727118, 0.20307211169298878, 0.28830889499608325, 0.7475629452902023", \
                        "0.02311511883666931, 0.026698454713703447, 0.03595091174806113, 0.0599281901617343, 0.09176196515370677, 0.12347683005640193, 0.20878719910355498, 0.2940406886959753, 0.7533190620012493", \
                        "0.03353165958101724, 0.038706417177088934, 0.04899352505833209, 0.07299191422495133, 0.10491497036098804, 0.13668477745200472, 0.22206753954822664, 0.30735281553450383, 0.7666800253656606", \
                        "0.04164555597430203, 0.048620988419222536, 0.06259233937048946, 0.08826464837469235, 0.12019138330913658, 0.15198592659833912, 0.2374168628543276, 0.32272817754054256, 0.7821005036326105", \
                        "0.04790923482682239, 0.056435457063624114, 0.07348433104915462, 0.10364747802011104, 0.13555192137115224, 0.16734501830145365, 0.2527956460511349, 0.33812331516668975, 0.7975290944780039", \
                        "0.06672774844781702, 0.08058647730630955, 0.10867890437954057, 0.1582399420716608, 0.20350763834330207, 0.23859254176350256, 0.3239733868630218, 0.40928654913964785, 0.8687247243567592", \
                        "0.09019279418658761, 0.11146218198674611, 0.15596725094030106, 0.23703884305635214, 0.31152338078147257, 0.3687031804752912, 0.4845036916560071, 0.5740630581967114, 1.0331721032460786", \
                        "0.11814126821352214, 0.14937591069819908, 0.2161954236201849, 0.3431144789213769, 0.46399842514960715, 0.5579556583200133, 0.7480329962654219, 0.8919520161404892, 1.4134555005217775");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.08780344999999999, 0.12247399999999999, 0.282311, 0.650743, 1.5");
                    index_2("5e-04, 0.00134725, 0.00363017, 0.00978149, 0.018068845, 0.0263562, 0.048686549999999995, 0.0710169, 0.191355");
                    values("0.011636328284415583, 0.016353524615834718, 0.029086389834344875, 0.06332402478796526, 0.10940883861773501, 0.15548035338410224, 0.2796006313188628, 0.40371792602983453, 1.072578460984584", \
                        "0.012195312547351927, 0.016456245145621717, 0.029090381282731295, 0.06332352017650929, 0.10940948402304884, 0.15548123112417758, 0.2796029642152641, 0.40371992861465716, 1.0725774229123652", \
                        "0.019314541827614586, 0.022208092749330433, 0.03162376237164235, 0.06333885755651322, 0.1094097614374448, 0.1554812523992497, 0.27960295762602605, 0.40372003992357275, 1.0725775038592724", \
                        "0.025673912392389777, 0.030065825249966528, 0.03904723782228232, 0.06605306358604444, 0.10944370356006823, 0.15548010522656344, 0.2796034170492322, 0.4037195515447422, 1.0725775172058614", \
                        "0.03154859238342176, 0.03663461847900801, 0.047465515390466076, 0.07159279180730027, 0.11150691431386708, 0.15556599454222145, 0.2796028323237291, 0.4037200384871339, 1.0725775277324856", \
                        "0.05353194126080593, 0.061787711070279874, 0.07825162884423288, 0.10842663287101144, 0.13966303023908286, 0.1743025827301092, 0.283334737248316, 0.40372295916020307, 1.0725775270534383", \
                        "0.0900752250854071, 0.1037569219026498, 0.1314406196236237, 0.17937965611492826, 0.22347504499926285, 0.25893331992596647, 0.3433804716489923, 0.44026754279346786, 1.0725775354932183", \
                        "0.15461756166390514, 0.17528490641228564, 0.21939706803392056, 0.29987183876656537, 0.3722626365793421, 0.4272115115790023, 0.5400237903904421, 0.6303617913201548, 1.1362467151183537");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.08780344999999999, 0.12247399999999999, 0.282311, 0.650743, 1.5");
                    index_2("5e-04, 0.00134725, 0.00363017, 0.00978149, 0.018068845, 0.0263562, 0.048686549999999995, 0.0710169, 0.191355");
                    values("0.024045028363621303, 0.02937045303709187, 0.042739542148452464, 0.07691779768341174, 0.12222361204008936, 0.16736402742479778, 0.2888038472080591, 0.41017134579986425, 1.064041702962961", \
                        "0.02778250178924701, 0.033106493844041254, 0.04670741324776503, 0.08134021162713023, 0.12688130608339188, 0.17212831126744257, 0.29368753234125905, 0.4151019880929626, 1.0690393054428793", \
                        "0.037664867566588864, 0.043672733653537986, 0.057131273618991105, 0.09202357133861575, 0.13787760383422856, 0.18330233364079507, 0.3050842392275316, 0.4265945721903787, 1.0806762363487088", \
                        "0.045798561594442413, 0.05354986174828681, 0.06994314253055957, 0.10485383808864512, 0.15080728485101202, 0.19633966622695442, 0.3182951399650352, 0.43989222281768003, 1.0941163904921782", \
                        "0.05206760191429791, 0.061274134985013114, 0.0807161929283357, 0.118048630922531, 0.16394386962544538, 0.20950950223814813, 0.33156666382674876, 0.4532274519520153, 1.1075695934523646", \
                        "0.07094761492248973, 0.08508647559980466, 0.11501453490987472, 0.17139041187440374, 0.22589383703964394, 0.2714664561785183, 0.3933855151609479, 0.5151069777998947, 1.1697137278929033", \
                        "0.09468271033169705, 0.11582571676838418, 0.16106751349249676, 0.2474536292227531, 0.33127060864473484, 0.39812567194057996, 0.5386912819170425, 0.6597231761411327, 1.3136294530900898", \
                        "0.12330574983851712, 0.15424497959187872, 0.22084539355085936, 0.35010561395339185, 0.4777775991000819, 0.5803552644134997, 0.7963062931959305, 0.9663436808006632, 1.6483911685632207");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.08780344999999999, 0.12247399999999999, 0.282311, 0.650743, 1.5");
                    index_2("5e-04, 0.00134725, 0.00363017, 0.00978149, 0.018068845, 0.0263562, 0.048686549999999995, 0.0710169, 0.191355");
                    values("0.014137543368046878, 0.020191021158877095, 0.03653164076873037, 0.08058741848684521, 0.1399477616108459, 0.19930728890405647, 0.35925267814958034, 0.5192028010135759, 1.3811702402557378", \
                        "0.014135219987596422, 0.020192707407208015, 0.036535108470077154, 0.08058799137812624, 0.13994717809193014, 0.1993084233360654, 0.35925404929102817, 0.5192021308709938, 1.3811701318073357", \
                        "0.018576945837136857, 0.023026046598970815, 0.03716525674045761, 0.08058815720122715, 0.13994746817762593, 0.1993084525715446, 0.3592545229716577, 0.5192022676961486, 1.3811700265500448", \
                        "0.025111266067719566, 0.030388128981608423, 0.04231497167498973, 0.08117362686680607, 0.13994731468904642, 0.19930890744405963, 0.35925453117627976, 0.5192022632722488, 1.3811701362467952", \
                        "0.0307027392539851, 0.036897525690410986, 0.04999756623571513, 0.08464374354735411, 0.14012955751323183, 0.1993092009849274, 0.3592539998254384, 0.5192021374671384, 1.381170037340521", \
                        "0.0509632193842234, 0.06064300003139448, 0.08049303009811117, 0.11768441786171831, 0.1604161721667493, 0.20981250702775633, 0.3595821395927415, 0.5192021736076836, 1.3811700079327303", \
                        "0.085123692472995, 0.09995971687943138, 0.13084534499041447, 0.18765032405959528, 0.24211556823570957, 0.2862446070387941, 0.4030740829247393, 0.539196148218986, 1.381170050929407", \
                        "0.14698236763665673, 0.16862726584751456, 0.2147808178677394, 0.302355842365054, 0.3863565755191636, 0.4528192060742635, 0.5928508050854897, 0.7056389486289437, 1.4120620349192434");
                }
            }
        }
        driver_waveform_rise : "ramp";
        driver_waveform_fall : "ramp";
        leakage_current () {
            when : "!A";
            pg_current ("KAPWR") {
                value : 1.656574183e-11;
            }
            pg_current ("VGND") {
                value : -1.430066693e-11;
            }
            pg_current ("VNB") {
                value : -2.275567067e-12;
            }
            pg_current ("VPB") {
                value : -2.255140519e-14;
            }
            pg_current ("VPWR") {
                value : 0;
            }
        }
        leakage_current () {
            when : "A";
            pg_current ("KAPWR") {
                value : 1.100875467e-09;
            }
            pg_current ("VGND") {
                value : -1.668562805e-09;
            }
            pg_current ("VNB") {
                value : -6.114288641e-20;
            }
            pg_current ("VPB") {
                value : 5.676847881e-10;
            }
            pg_current ("VPWR") {
                value : 0;
            }
        }
    }
}
