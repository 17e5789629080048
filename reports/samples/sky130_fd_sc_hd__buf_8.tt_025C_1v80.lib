/* written by quince scale from its own ngspice runs, commit 138ca160fca1, 2026-12-20 */
/* build/extracted/sky130_fd_sc_hd__buf_8.spice at tt, 1.8 V, 25 C */
library ("quince_sky130_fd_sc_hd__tt_025C_1v80") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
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
  capacitive_load_unit (1, "pf");
  voltage_map ("VSS", 0);
  voltage_map ("KAPWR", 1.8);
  voltage_map ("LOWLVPWR", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  voltage_map ("VPB", 1.8);
  voltage_map ("VPWR", 1.8);
  voltage_map ("VPWRIN", 1.8);
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    voltage : 1.8;
    temperature : 25;
  }
  lu_table_template ("delay_13x11_19875dae") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.01, 0.0281727, 0.0793701, 0.15148855, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 2.5810775, 3.387385, 4.1936925, 5");
    index_2 ("0.0005, 0.00232079, 0.0107722, 0.0303861, 0.05, 0.09551975, 0.1410395, 0.232079, 0.6546495, 1.07722, 5");
  }
  power_lut_template ("power_13x11_19875dae") {
    variable_1 : "input_transition_time";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.01, 0.0281727, 0.0793701, 0.15148855, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 2.5810775, 3.387385, 4.1936925, 5");
    index_2 ("0.0005, 0.00232079, 0.0107722, 0.0303861, 0.05, 0.09551975, 0.1410395, 0.232079, 0.6546495, 1.07722, 5");
  }
  cell ("sky130_fd_sc_hd__buf_8") {
    area : 15.0144;
    cell_leakage_power : 0.016046559;
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : "VPWR";
      value : 0.02230362;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : "VPWR";
      value : 0.009789498;
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.007343444444;
      rise_capacitance : 0.007345444444;
      fall_capacitance : 0.007341444444;
      max_transition : 5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : "output";
      max_transition : 6.56938;
      max_capacitance : 5;
      function : "A";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_13x11_19875dae") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.15148855, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 2.5810775, 3.387385, 4.1936925, 5");
          index_2 ("0.0005, 0.00232079, 0.0107722, 0.0303861, 0.05, 0.09551975, 0.1410395, 0.232079, 0.6546495, 1.07722, 5");
          values ("0.0555513, 0.0579518, 0.0677457, 0.087666, 0.106506, 0.149112, 0.191284, 0.275517, 0.664577, 1.05336, 4.66197", \
              "0.0622063, 0.0646064, 0.0743912, 0.0942799, 0.113131, 0.155857, 0.198068, 0.281998, 0.671148, 1.05999, 4.66852", \
              "0.0812838, 0.0836522, 0.0933049, 0.112996, 0.13177, 0.174532, 0.216853, 0.301012, 0.689797, 1.07874, 4.68754", \
              "0.102501, 0.105026, 0.115045, 0.134932, 0.153654, 0.196356, 0.238734, 0.323069, 0.711991, 1.10056, 4.70964", \
              "0.117594, 0.120313, 0.130794, 0.150939, 0.169753, 0.212518, 0.25484, 0.339181, 0.72844, 1.11675, 4.72559", \
              "0.144905, 0.148225, 0.160292, 0.181487, 0.200438, 0.243074, 0.285423, 0.36988, 0.759504, 1.1479, 4.75573", \
              "0.160749, 0.164582, 0.178298, 0.200888, 0.220159, 0.26275, 0.304957, 0.389248, 0.779157, 1.1678, 4.77571", \
              "0.178354, 0.183253, 0.200732, 0.227913, 0.248786, 0.291915, 0.33386, 0.417732, 0.807643, 1.19691, 4.80385", \
              "0.176487, 0.182122, 0.202433, 0.233814, 0.256945, 0.301505, 0.343434, 0.426957, 0.816148, 1.20616, 4.81194", \
              "0.157448, 0.163817, 0.187195, 0.223551, 0.249936, 0.297726, 0.340135, 0.423383, 0.811738, 1.20138, 4.8079", \
              "0.127118, 0.134015, 0.159774, 0.200325, 0.229654, 0.281391, 0.324921, 0.408217, 0.796043, 1.18524, 4.79243", \
              "0.0895306, 0.0968293, 0.124513, 0.168708, 0.200692, 0.256491, 0.301725, 0.38548, 0.772963, 1.16187, 4.7698", \
              "0.046803, 0.0544184, 0.0837057, 0.131121, 0.165535, 0.225253, 0.272615, 0.357297, 0.74466, 1.1334, 4.74219");
        }
        cell_fall ("delay_13x11_19875dae") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.15148855, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 2.5810775, 3.387385, 4.1936925, 5");
          index_2 ("0.0005, 0.00232079, 0.0107722, 0.0303861, 0.05, 0.09551975, 0.1410395, 0.232079, 0.6546495, 1.07722, 5");
          values ("0.0858049, 0.0880979, 0.0965446, 0.110541, 0.121654, 0.143542, 0.163217, 0.200937, 0.37113, 0.541134, 2.1169", \
              "0.0931793, 0.0954663, 0.103899, 0.117906, 0.129049, 0.151038, 0.170864, 0.20835, 0.377402, 0.547664, 2.12366", \
              "0.116029, 0.118309, 0.126707, 0.140671, 0.151817, 0.173866, 0.193776, 0.231483, 0.400992, 0.570125, 2.14546", \
              "0.149477, 0.151744, 0.160099, 0.174033, 0.185189, 0.207293, 0.227267, 0.265121, 0.435613, 0.605001, 2.17751", \
              "0.18155, 0.183953, 0.192663, 0.206822, 0.218064, 0.240262, 0.260272, 0.298121, 0.467982, 0.636505, 2.20536", \
              "0.254516, 0.257449, 0.268037, 0.28466, 0.297151, 0.320792, 0.341509, 0.379967, 0.550397, 0.719987, 2.281", \
              "0.313551, 0.316882, 0.328943, 0.347781, 0.361611, 0.386823, 0.408291, 0.447433, 0.618573, 0.788309, 2.35393", \
              "0.446612, 0.4507, 0.465668, 0.489213, 0.506308, 0.536173, 0.560022, 0.601305, 0.773454, 0.943492, 2.50731", \
              "0.556149, 0.560731, 0.577663, 0.604551, 0.62411, 0.65799, 0.684384, 0.728185, 0.90177, 1.07137, 2.64802", \
              "0.69155, 0.696623, 0.715566, 0.745983, 0.768215, 0.806637, 0.836255, 0.883924, 1.06047, 1.22968, 2.80617", \
              "0.814564, 0.820001, 0.840484, 0.873675, 0.898049, 0.940196, 0.972557, 1.024, 1.20445, 1.37342, 2.94986", \
              "0.929922, 0.935651, 0.957396, 0.99292, 1.01912, 1.06448, 1.09925, 1.1542, 1.33925, 1.50827, 3.08434", \
              "1.03999, 1.04597, 1.0688, 1.10636, 1.13417, 1.1824, 1.21935, 1.27753, 1.46771, 1.63699, 3.21186");
        }
        rise_transition ("delay_13x11_19875dae") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.15148855, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 2.5810775, 3.387385, 4.1936925, 5");
          index_2 ("0.0005, 0.00232079, 0.0107722, 0.0303861, 0.05, 0.09551975, 0.1410395, 0.232079, 0.6546495, 1.07722, 5");
          values ("0.015589, 0.017849, 0.028232, 0.052916, 0.078216, 0.137632, 0.197283, 0.316649, 0.870741, 1.42483, 6.56824", \
              "0.015589, 0.017851, 0.028235, 0.05292, 0.078221, 0.137632, 0.197286, 0.316656, 0.870731, 1.424825, 6.56824", \
              "0.015773, 0.018024, 0.028371, 0.05299, 0.078245, 0.137639, 0.197285, 0.316654, 0.870737, 1.424776, 6.56847", \
              "0.017998, 0.020114, 0.029993, 0.053824, 0.078688, 0.137721, 0.197298, 0.316639, 0.87074, 1.424783, 6.5683", \
              "0.020304, 0.022326, 0.031728, 0.05498, 0.079543, 0.138158, 0.197534, 0.316659, 0.870708, 1.424797, 6.56848", \
              "0.026352, 0.028358, 0.037003, 0.058309, 0.081706, 0.139322, 0.198396, 0.317303, 0.870698, 1.424778, 6.56848", \
              "0.03146, 0.033638, 0.042267, 0.062118, 0.084291, 0.140467, 0.199035, 0.317835, 0.87107, 1.42484, 6.56821", \
              "0.04285, 0.04554, 0.05541, 0.0738, 0.0932, 0.14496, 0.2015, 0.31886, 0.87188, 1.42544, 6.56842", \
              "0.05188, 0.05502, 0.0663, 0.08533, 0.10322, 0.15101, 0.20508, 0.32035, 0.87246, 1.426, 6.56848", \
              "0.0626, 0.06621, 0.07931, 0.10019, 0.11761, 0.16128, 0.21184, 0.32346, 0.87318, 1.42664, 6.5684", \
              "0.07203, 0.07596, 0.09059, 0.1135, 0.1315, 0.17271, 0.22021, 0.32776, 0.87414, 1.42719, 6.56885", \
              "0.08068, 0.08481, 0.10073, 0.12563, 0.14456, 0.18471, 0.22962, 0.33322, 0.87543, 1.42802, 6.56915", \
              "0.08881, 0.09308, 0.11004, 0.13686, 0.15683, 0.19691, 0.23977, 0.33964, 0.87702, 1.42911, 6.56938");
        }
        fall_transition ("delay_13x11_19875dae") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.15148855, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 2.5810775, 3.387385, 4.1936925, 5");
          index_2 ("0.0005, 0.00232079, 0.0107722, 0.0303861, 0.05, 0.09551975, 0.1410395, 0.232079, 0.6546495, 1.07722, 5");
          values ("0.017409, 0.01875, 0.024005, 0.034398, 0.044164, 0.066328, 0.088666, 0.134396, 0.354814, 0.577871, 2.65112", \
              "0.01741, 0.018753, 0.02401, 0.034403, 0.04417, 0.066343, 0.088675, 0.13441, 0.354695, 0.577979, 2.65156", \
              "0.017414, 0.018761, 0.024038, 0.034453, 0.044217, 0.066358, 0.088691, 0.134414, 0.354788, 0.577999, 2.65125", \
              "0.01754, 0.018898, 0.024203, 0.03461, 0.044342, 0.06645, 0.088727, 0.134415, 0.35479, 0.577992, 2.65152", \
              "0.019605, 0.020867, 0.025775, 0.035619, 0.045063, 0.066868, 0.089004, 0.13454, 0.354833, 0.578004, 2.65148", \
              "0.026491, 0.027962, 0.033375, 0.04291, 0.051644, 0.072044, 0.093136, 0.137114, 0.35515, 0.57794, 2.65165", \
              "0.032258, 0.033891, 0.039881, 0.049834, 0.058304, 0.077671, 0.097881, 0.14074, 0.35631, 0.57835, 2.65084", \
              "0.04521, 0.04713, 0.05435, 0.06604, 0.07505, 0.09335, 0.11161, 0.15082, 0.35997, 0.58048, 2.65132", \
              "0.05544, 0.0575, 0.06555, 0.07871, 0.08862, 0.10745, 0.12488, 0.16155, 0.36332, 0.58229, 2.65153", \
              "0.06739, 0.06958, 0.0784, 0.09316, 0.1042, 0.12445, 0.14192, 0.17648, 0.36907, 0.5848, 2.6521", \
              "0.07771, 0.07997, 0.08932, 0.10533, 0.11733, 0.13897, 0.15708, 0.19085, 0.37538, 0.58774, 2.65357", \
              "0.08704, 0.08934, 0.09909, 0.11613, 0.12896, 0.15192, 0.17076, 0.20455, 0.38255, 0.5911, 2.65483", \
              "0.0957, 0.09803, 0.10808, 0.12602, 0.13959, 0.16377, 0.18337, 0.21765, 0.39014, 0.59531, 2.65467");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("power_13x11_19875dae") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.15148855, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 2.5810775, 3.387385, 4.1936925, 5");
          index_2 ("0.0005, 0.00232079, 0.0107722, 0.0303861, 0.05, 0.09551975, 0.1410395, 0.232079, 0.6546495, 1.07722, 5");
          values ("0.04339943688, 0.04375399717, 0.04512156816, 0.04721295041, 0.04842539253, 0.04963759812, 0.05029720369, 0.05111421481, 0.05180555362, 0.05188309242, 0.05209151001", \
              "0.04289615639, 0.04325017668, 0.04458750768, 0.04657808993, 0.04776479205, 0.04918219763, 0.0498130032, 0.05046261433, 0.05139155313, 0.05137909194, 0.05140750953", \
              "0.04180607501, 0.0420803553, 0.04311204631, 0.04469312856, 0.04573079068, 0.04718059626, 0.04799680183, 0.04878861295, 0.04977155177, 0.05026309057, 0.05041750815", \
              "0.04107185317, 0.04126963347, 0.04205742447, 0.04336490673, 0.04428358885, 0.04569919443, 0.0465802, 0.04759521112, 0.04885354993, 0.04920108874, 0.04982350632", \
              "0.04082057138, 0.04097389169, 0.04161498275, 0.04274300502, 0.04357078715, 0.04490539273, 0.0457899983, 0.04691840942, 0.04854754822, 0.04891308704, 0.04971550462", \
              "0.04100830579, 0.04108854612, 0.04148123742, 0.04229480043, 0.04295158267, 0.04409358827, 0.04491159384, 0.04602560496, 0.04849354375, 0.04893108257, 0.05025550017", \
              "0.04169050021, 0.04172628053, 0.04196597182, 0.04257613508, 0.04311537817, 0.04411158404, 0.04486478962, 0.04593200075, 0.04851153954, 0.04932707835, 0.05074149596", \
              "0.04453916476, 0.04448044507, 0.04443699633, 0.04467689959, 0.04499636291, 0.04569917141, 0.04629217825, 0.04722078946, 0.05022152826, 0.05145106706, 0.05320748469", \
              "0.04804572952, 0.04789538983, 0.04762532106, 0.0476096243, 0.04777374763, 0.04826235626, 0.04873476497, 0.04953197856, 0.05205751743, 0.05488905621, 0.05590747386", \
              "0.05358916824, 0.05329932854, 0.05271551974, 0.05240642295, 0.05240152628, 0.05265073495, 0.05298094378, 0.05361616142, 0.05556750254, 0.05832704133, 0.06069545897", \
              "0.05958152709, 0.05914498739, 0.05823033856, 0.05765556174, 0.05750810505, 0.05755751374, 0.05776712263, 0.05825834062, 0.05999548789, 0.0621070267, 0.06604144433", \
              "0.06587592603, 0.06529304632, 0.06402919747, 0.06319432062, 0.06292068392, 0.06279369261, 0.06289350152, 0.06325331962, 0.0648014734, 0.06655301223, 0.07124342984", \
              "0.07238632502, 0.07166304531, 0.07003757644, 0.06893863957, 0.06854386286, 0.06825667154, 0.06825568046, 0.06849489863, 0.06985945898, 0.07128699787, 0.07669741547");
        }
        fall_power ("power_13x11_19875dae") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.15148855, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 2.5810775, 3.387385, 4.1936925, 5");
          index_2 ("0.0005, 0.00232079, 0.0107722, 0.0303861, 0.05, 0.09551975, 0.1410395, 0.232079, 0.6546495, 1.07722, 5");
          values ("0.06701885063, 0.06733871065, 0.0687178707, 0.0708514107, 0.0719886506, 0.07315775003, 0.07366174886, 0.07413964501, 0.07437830498, 0.07437936581, 0.07380482543", \
              "0.06617519041, 0.06648749043, 0.06784613048, 0.06997715048, 0.07112357038, 0.07233604981, 0.07282042864, 0.07314172479, 0.07328624477, 0.07309398559, 0.0725334852", \
              "0.06526510977, 0.06555778979, 0.06678592984, 0.06872254984, 0.06984304974, 0.07114750916, 0.071747448, 0.07223218414, 0.07221974412, 0.07070898496, 0.07072898458", \
              "0.06471376885, 0.06494470887, 0.06594694892, 0.06764722892, 0.06873046882, 0.07015372825, 0.07085014708, 0.07156762322, 0.07181906319, 0.07095072403, 0.07050362367", \
              "0.06459658791, 0.06476758793, 0.06558640799, 0.067085268, 0.0681209879, 0.06957772733, 0.07036180617, 0.07117864231, 0.07184984229, 0.07156740313, 0.07100024281", \
              "0.06515134504, 0.06519814507, 0.06563374517, 0.06673300528, 0.06762148526, 0.06901666481, 0.06987742369, 0.07088541985, 0.07242097983, 0.07301190066, 0.0726479604", \
              "0.06618904164, 0.06613306168, 0.06628318182, 0.06709048202, 0.06783118213, 0.06912196209, 0.06998398126, 0.0710477775, 0.0726771175, 0.07319513833, 0.07335913807", \
              "0.06994022872, 0.06966158877, 0.06916370896, 0.06933308925, 0.06978164946, 0.07077074981, 0.07154007008, 0.07260279022, 0.07449745128, 0.07511717213, 0.07557349187", \
              "0.07412827504, 0.07368367509, 0.0726666753, 0.07231909563, 0.07253185588, 0.07326067628, 0.07391821659, 0.0749123571, 0.07689396532, 0.07760692618, 0.07898700583", \
              "0.08029847541, 0.07967873547, 0.0780686357, 0.07708439608, 0.07700897635, 0.07741991682, 0.07793057717, 0.07879835775, 0.08077853695, 0.08154855802, 0.08370569773", \
              "0.08664183555, 0.08589069562, 0.08379387588, 0.08224461629, 0.08190621659, 0.0820305971, 0.08240607749, 0.08314569813, 0.08506198132, 0.08587142998, 0.08781094972", \
              "0.09310831557, 0.09225151564, 0.08974483591, 0.08767393635, 0.08709037667, 0.08694421723, 0.08718973765, 0.08780803834, 0.08963612152, 0.09045836261, 0.09213832179", \
              "0.0996732555, 0.09872987557, 0.09586841586, 0.09331385632, 0.09249125666, 0.09208769725, 0.09220865771, 0.09270833844, 0.09443022163, 0.09526506232, 0.09686763399");
        }
      }
    }
  }
}
