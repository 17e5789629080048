/* written by quince scale from its own ngspice runs, commit 138ca160fca1, 2026-12-20 */
/* build/extracted/sky130_fd_sc_hd__buf_8.spice at tt, 1.65 V, 100 C */
/* scaled from its tables at tt_025C_1v80 by the tapered-buffer model with effort tables, with the unit figures that the unit fit gives at both corners */
/* leakage measured at tt_100C_1v65, from an operating point in each input state */
library ("quince_sky130_fd_sc_hd__tt_100C_1v65") {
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
  nom_temperature : 100;
  nom_voltage : 1.65;
  default_operating_conditions : "tt_100C_1v65";
  capacitive_load_unit (1, "pf");
  voltage_map ("VSS", 0);
  voltage_map ("KAPWR", 1.65);
  voltage_map ("LOWLVPWR", 1.65);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  voltage_map ("VPB", 1.65);
  voltage_map ("VPWR", 1.65);
  voltage_map ("VPWRIN", 1.65);
  operating_conditions ("tt_100C_1v65") {
    process : 1;
    voltage : 1.65;
    temperature : 100;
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
    cell_leakage_power : 0.12730245;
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
      value : 0.11821689;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : "VPWR";
      value : 0.13638801;
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.00742312;
      rise_capacitance : 0.0074255;
      fall_capacitance : 0.00742074;
      max_transition : 5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : "output";
      max_transition : 6.9811;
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
          values ("0.065769, 0.0684381, 0.0792159, 0.100683, 0.120658, 0.165677, 0.210113, 0.298804, 0.708008, 1.11679, 4.91194", \
              "0.0727967, 0.0754428, 0.086153, 0.107537, 0.127505, 0.172639, 0.217103, 0.305447, 0.714723, 1.12355, 4.91863", \
              "0.0938161, 0.0963966, 0.106886, 0.127988, 0.147841, 0.192977, 0.23751, 0.326032, 0.734799, 1.14366, 4.93916", \
              "0.118172, 0.120924, 0.131853, 0.153251, 0.173083, 0.218199, 0.26275, 0.351387, 0.760163, 1.16854, 4.96456", \
              "0.136154, 0.1391, 0.150481, 0.172149, 0.192112, 0.237362, 0.281883, 0.370582, 0.779809, 1.18796, 4.9836", \
              "0.17323, 0.176833, 0.189995, 0.212953, 0.233145, 0.278392, 0.322942, 0.411792, 0.821451, 1.22975, 5.0241", \
              "0.197973, 0.202135, 0.217133, 0.241752, 0.262389, 0.307763, 0.352197, 0.440943, 0.851027, 1.25967, 5.0539", \
              "0.239119, 0.244437, 0.263593, 0.293475, 0.316066, 0.362475, 0.406768, 0.495334, 0.905918, 1.31552, 5.10836", \
              "0.259864, 0.265957, 0.288124, 0.322609, 0.347764, 0.396125, 0.440616, 0.529243, 0.939868, 1.35073, 5.14305", \
              "0.272322, 0.279201, 0.304687, 0.344694, 0.373535, 0.425881, 0.471127, 0.559957, 0.97056, 1.38154, 5.17534", \
              "0.272966, 0.28041, 0.308471, 0.353131, 0.385301, 0.442348, 0.489021, 0.57839, 0.989309, 1.40033, 5.19559", \
              "0.266087, 0.273958, 0.304076, 0.352728, 0.387868, 0.449626, 0.498304, 0.588578, 1.00004, 1.41134, 5.20846", \
              "0.25388, 0.262068, 0.293809, 0.345819, 0.383567, 0.449656, 0.500716, 0.59226, 1.00464, 1.41662, 5.21673");
        }
        cell_fall ("delay_13x11_19875dae") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.15148855, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 2.5810775, 3.387385, 4.1936925, 5");
          index_2 ("0.0005, 0.00232079, 0.0107722, 0.0303861, 0.05, 0.09551975, 0.1410395, 0.232079, 0.6546495, 1.07722, 5");
          values ("0.0958074, 0.0983946, 0.10794, 0.124094, 0.137144, 0.163308, 0.187198, 0.233132, 0.441786, 0.650472, 2.58596", \
              "0.102854, 0.10543, 0.11495, 0.131105, 0.144181, 0.17045, 0.194505, 0.240162, 0.447441, 0.656417, 2.59215", \
              "0.125067, 0.127627, 0.137081, 0.153156, 0.16621, 0.192517, 0.21665, 0.262542, 0.470355, 0.677978, 2.61288", \
              "0.157792, 0.160327, 0.1697, 0.185698, 0.198719, 0.225036, 0.249216, 0.295235, 0.504179, 0.712121, 2.64359", \
              "0.188968, 0.191643, 0.20138, 0.217586, 0.230663, 0.257036, 0.281229, 0.327198, 0.535357, 0.742253, 2.66921", \
              "0.258598, 0.261836, 0.273555, 0.292384, 0.306759, 0.334711, 0.359777, 0.406558, 0.616047, 0.824594, 2.74284", \
              "0.312886, 0.316538, 0.329779, 0.3509, 0.366613, 0.396155, 0.422019, 0.469502, 0.679979, 0.888867, 2.81312", \
              "0.430028, 0.434408, 0.450386, 0.476084, 0.49506, 0.52927, 0.557427, 0.606707, 0.817607, 1.02666, 2.94795", \
              "0.523035, 0.52778, 0.545093, 0.573638, 0.595289, 0.633835, 0.664466, 0.715919, 0.927948, 1.13648, 3.0716", \
              "0.633612, 0.638694, 0.657281, 0.688779, 0.713325, 0.756802, 0.790687, 0.845872, 1.06133, 1.26984, 3.20428", \
              "0.730727, 0.736014, 0.755401, 0.789065, 0.815919, 0.863389, 0.899951, 0.958673, 1.17818, 1.38656, 3.31969", \
              "0.820635, 0.826037, 0.845867, 0.880971, 0.90944, 0.959903, 0.998983, 1.06135, 1.28543, 1.49329, 3.42666", \
              "0.905, 0.910477, 0.930578, 0.966786, 0.996564, 1.04955, 1.09095, 1.15675, 1.38587, 1.59325, 3.52606");
        }
        rise_transition ("delay_13x11_19875dae") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.15148855, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 2.5810775, 3.387385, 4.1936925, 5");
          index_2 ("0.0005, 0.00232079, 0.0107722, 0.0303861, 0.05, 0.09551975, 0.1410395, 0.232079, 0.6546495, 1.07722, 5");
          values ("0.0182411, 0.0206308, 0.0315322, 0.0574771, 0.0841883, 0.147035, 0.210373, 0.337112, 0.925632, 1.5142, 6.97771", \
              "0.0181756, 0.0205719, 0.0314933, 0.0574598, 0.0841761, 0.147023, 0.210367, 0.337114, 0.925621, 1.5142, 6.9777", \
              "0.0182376, 0.0206353, 0.0315756, 0.057523, 0.084187, 0.147007, 0.210346, 0.337099, 0.925622, 1.51415, 6.9779", \
              "0.0207075, 0.0229641, 0.0334651, 0.0586225, 0.0848223, 0.147179, 0.210436, 0.337139, 0.925652, 1.51417, 6.97766", \
              "0.0230811, 0.0252369, 0.0352447, 0.0598585, 0.0857971, 0.14777, 0.210802, 0.337252, 0.925659, 1.5142, 6.97784", \
              "0.0299307, 0.0320722, 0.0412697, 0.0638133, 0.0885127, 0.149395, 0.212062, 0.338192, 0.925759, 1.51423, 6.97783", \
              "0.0357098, 0.0380589, 0.0472959, 0.0683003, 0.0916873, 0.151, 0.213084, 0.339014, 0.926265, 1.51434, 6.97753", \
              "0.048555, 0.0515295, 0.0623659, 0.0819734, 0.102375, 0.156864, 0.216669, 0.340868, 0.92752, 1.51519, 6.97774", \
              "0.058403, 0.0619008, 0.0744247, 0.0949936, 0.113882, 0.164334, 0.221584, 0.343756, 0.92934, 1.51677, 6.978", \
              "0.0701738, 0.0742237, 0.0889231, 0.111842, 0.130363, 0.176556, 0.230086, 0.348543, 0.931455, 1.51856, 6.97814", \
              "0.0804923, 0.0849272, 0.10148, 0.126972, 0.146317, 0.190063, 0.240332, 0.354601, 0.933823, 1.52026, 6.97884", \
              "0.0899657, 0.0946423, 0.112731, 0.140686, 0.161236, 0.204082, 0.251593, 0.36179, 0.93662, 1.52253, 6.97961", \
              "0.0989063, 0.103727, 0.122921, 0.153045, 0.174871, 0.217927, 0.263301, 0.369697, 0.940052, 1.52602, 6.9811");
        }
        fall_transition ("delay_13x11_19875dae") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.15148855, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 2.5810775, 3.387385, 4.1936925, 5");
          index_2 ("0.0005, 0.00232079, 0.0107722, 0.0303861, 0.05, 0.09551975, 0.1410395, 0.232079, 0.6546495, 1.07722, 5");
          values ("0.019573, 0.0212067, 0.027724, 0.0407402, 0.0529516, 0.0807452, 0.108912, 0.166507, 0.441847, 0.720089, 3.30325", \
              "0.0195678, 0.0212034, 0.0277217, 0.0407367, 0.0529491, 0.0807542, 0.108915, 0.166519, 0.441696, 0.720222, 3.3038", \
              "0.0195504, 0.0211848, 0.0277024, 0.040712, 0.0529058, 0.0806606, 0.108834, 0.166451, 0.441779, 0.720234, 3.30342", \
              "0.0196586, 0.021293, 0.0277891, 0.0407133, 0.0528283, 0.0805074, 0.108637, 0.166276, 0.4417, 0.720196, 3.30376", \
              "0.0219405, 0.0234663, 0.0294956, 0.0417265, 0.0534715, 0.0807581, 0.10874, 0.166256, 0.441672, 0.720181, 3.30372", \
              "0.0294958, 0.031248, 0.0378055, 0.0496262, 0.0605046, 0.0861097, 0.11296, 0.168823, 0.441779, 0.719993, 3.30396", \
              "0.0357881, 0.0377049, 0.0448375, 0.0570552, 0.067592, 0.091985, 0.117918, 0.172684, 0.442936, 0.720396, 3.30297", \
              "0.0498815, 0.0520742, 0.0603853, 0.0743069, 0.0853122, 0.108406, 0.132285, 0.183116, 0.446477, 0.72288, 3.30364", \
              "0.0610612, 0.0634026, 0.0726043, 0.0880862, 0.0999898, 0.123537, 0.146347, 0.193914, 0.449204, 0.72524, 3.30391", \
              "0.0740184, 0.0764963, 0.0865166, 0.103695, 0.116749, 0.141779, 0.164587, 0.209537, 0.454799, 0.728433, 3.30463", \
              "0.0851794, 0.0877264, 0.0982937, 0.116757, 0.13075, 0.157166, 0.180585, 0.22443, 0.461095, 0.73216, 3.30647", \
              "0.0952339, 0.0978257, 0.108837, 0.128423, 0.143291, 0.171077, 0.195124, 0.238596, 0.468014, 0.735502, 3.30911", \
              "0.104548, 0.107175, 0.118527, 0.139106, 0.154767, 0.183818, 0.208502, 0.252101, 0.4754, 0.73972, 3.31022");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("power_13x11_19875dae") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.15148855, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 2.5810775, 3.387385, 4.1936925, 5");
          index_2 ("0.0005, 0.00232079, 0.0107722, 0.0303861, 0.05, 0.09551975, 0.1410395, 0.232079, 0.6546495, 1.07722, 5");
          values ("0.037482, 0.0377783, 0.0389123, 0.0406608, 0.0416759, 0.0427204, 0.0433398, 0.0441475, 0.0446594, 0.0444832, 0.0449879", \
              "0.0370727, 0.0373697, 0.038483, 0.0401514, 0.0411468, 0.0423672, 0.0429536, 0.0435995, 0.0442912, 0.0440244, 0.0443855", \
              "0.036202, 0.0364321, 0.0372907, 0.0386182, 0.0394929, 0.0407369, 0.0414496, 0.0421491, 0.0427719, 0.0428647, 0.0434528", \
              "0.0357189, 0.0358863, 0.0365497, 0.037659, 0.0384385, 0.0396373, 0.0403468, 0.0411176, 0.0417961, 0.0416678, 0.042795", \
              "0.035597, 0.035725, 0.0362578, 0.0372063, 0.0379052, 0.0390308, 0.0397464, 0.0406197, 0.0416408, 0.041553, 0.0427421", \
              "0.0361627, 0.0362236, 0.0365243, 0.0371766, 0.0377172, 0.0386604, 0.0393246, 0.0401945, 0.0420087, 0.0420511, 0.0435166", \
              "0.0371619, 0.0371801, 0.0373303, 0.0377812, 0.0382089, 0.0390091, 0.0396218, 0.0404579, 0.0424353, 0.0428717, 0.0442446", \
              "0.0408452, 0.0407679, 0.0406195, 0.0406757, 0.0408789, 0.0413733, 0.0418529, 0.0425783, 0.0450906, 0.0460586, 0.0472866", \
              "0.0453054, 0.0451324, 0.0447337, 0.0444987, 0.0445316, 0.0447831, 0.0451395, 0.0457147, 0.0477696, 0.0501849, 0.0508507", \
              "0.0522296, 0.0519087, 0.0511626, 0.050588, 0.0504307, 0.0504069, 0.0506152, 0.051007, 0.0524942, 0.0548654, 0.0569012", \
              "0.0596473, 0.0591655, 0.0580449, 0.0571507, 0.0568249, 0.0565582, 0.0566336, 0.0568547, 0.0580889, 0.0598436, 0.0635095", \
              "0.0674282, 0.0667825, 0.0652645, 0.0640561, 0.0635757, 0.0630859, 0.0630349, 0.0630931, 0.0640858, 0.0654713, 0.06988", \
              "0.0754848, 0.0746811, 0.0727601, 0.0712439, 0.0706119, 0.0699123, 0.0697389, 0.0696385, 0.0703858, 0.0714213, 0.0760842");
        }
        fall_power ("power_13x11_19875dae") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.15148855, 0.223607, 0.426784, 0.629961, 1.2023655, 1.77477, 2.5810775, 3.387385, 4.1936925, 5");
          index_2 ("0.0005, 0.00232079, 0.0107722, 0.0303861, 0.05, 0.09551975, 0.1410395, 0.232079, 0.6546495, 1.07722, 5");
          values ("0.0573688, 0.0576393, 0.0588043, 0.0606218, 0.0615936, 0.0626149, 0.0630456, 0.0634534, 0.0637105, 0.0637514, 0.0633343", \
              "0.056683, 0.0569471, 0.058095, 0.059911, 0.0608909, 0.0619492, 0.0623632, 0.0626366, 0.0628122, 0.0626868, 0.0622799", \
              "0.0559843, 0.0562311, 0.0572649, 0.0589108, 0.0598671, 0.061001, 0.0615135, 0.0619254, 0.0619632, 0.0607038, 0.0607865", \
              "0.0555959, 0.0557881, 0.05662, 0.0580516, 0.0589713, 0.0601984, 0.0607922, 0.0614003, 0.0616583, 0.0609461, 0.0606102", \
              "0.0555802, 0.055719, 0.0563851, 0.0576319, 0.0585062, 0.0597537, 0.0604214, 0.0611114, 0.0617238, 0.0615111, 0.0610547", \
              "0.0565354, 0.0565609, 0.0568687, 0.0577331, 0.0584663, 0.0596343, 0.0603645, 0.0612082, 0.0625449, 0.0630704, 0.0627238", \
              "0.0579109, 0.0578402, 0.0578712, 0.0584436, 0.059034, 0.0600856, 0.0608133, 0.0616945, 0.0630935, 0.0635421, 0.0635879", \
              "0.0625891, 0.0623021, 0.0616831, 0.0615873, 0.0618739, 0.062579, 0.0632098, 0.0640503, 0.0656162, 0.0661103, 0.0662854", \
              "0.0677776, 0.0673249, 0.0661834, 0.0655466, 0.0655747, 0.065969, 0.0664828, 0.0672209, 0.0688039, 0.0693481, 0.0703769", \
              "0.0753444, 0.0747108, 0.0729625, 0.0716648, 0.0713826, 0.0714133, 0.0717767, 0.0723613, 0.073888, 0.0744491, 0.0762306", \
              "0.0831198, 0.0823432, 0.0800768, 0.0781728, 0.0775976, 0.0772886, 0.0775074, 0.0779339, 0.0793442, 0.0799053, 0.0815418", \
              "0.0910121, 0.0901233, 0.08744, 0.0850028, 0.0841562, 0.083531, 0.0836026, 0.0838674, 0.0851237, 0.0856543, 0.087006", \
              "0.0990182, 0.0980373, 0.0949962, 0.0920669, 0.0909541, 0.0900265, 0.0899526, 0.0900558, 0.0911374, 0.0916369, 0.0928465");
        }
      }
    }
  }
}
