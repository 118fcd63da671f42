  cell ("sky130_fd_sc_hd__nand2_1") {
    area : 3.7536;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    pin ("A") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00175844;
      rise_capacitance : 0.00190077;
      fall_capacitance : 0.0016161;
      max_transition : 1.5;
    }
    pin ("B") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00177516;
      rise_capacitance : 0.00189538;
      fall_capacitance : 0.00165494;
      max_transition : 1.5;
    }
    pin ("Y") {
      direction : "output";
      function : "(!A) | (!B)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.139063;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise (vacap_delay_7x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00127745, 0.00326375, 0.00833856, 0.0213042, 0.05443, 0.139063");
          values ( \
            "0.0197542, 0.0265217, 0.0423231, 0.0805284, 0.176376, 0.420339, 1.0432", \
            "0.0251324, 0.031618, 0.0474412, 0.08602, 0.182201, 0.426343, 1.04929", \
            "0.037736, 0.0450751, 0.0604471, 0.0990605, 0.195644, 0.440118, 1.06325", \
            "0.0583924, 0.0699822, 0.0913172, 0.130493, 0.227118, 0.471984, 1.09539", \
            "0.0921056, 0.11075, 0.144872, 0.201743, 0.301124, 0.545905, 1.16968", \
            "0.149635, 0.178413, 0.232651, 0.323908, 0.467635, 0.718056, 1.34147", \
            "0.256281, 0.2985, 0.380495, 0.524389, 0.754768, 1.10829, 1.73969" \
          );
        }
        rise_transition (vacap_delay_7x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00127745, 0.00326375, 0.00833856, 0.0213042, 0.05443, 0.139063");
          values ( \
            "0.0140412, 0.0222265, 0.0430842, 0.0962792, 0.232263, 0.579696, 1.4674", \
            "0.0140565, 0.0222183, 0.043081, 0.096256, 0.232242, 0.579723, 1.4674", \
            "0.0196099, 0.0252425, 0.0435084, 0.0962987, 0.232259, 0.579728, 1.46742", \
            "0.0320451, 0.0394538, 0.053941, 0.0983958, 0.232291, 0.579691, 1.46743", \
            "0.0533374, 0.064894, 0.0860527, 0.124238, 0.237301, 0.57972, 1.46742", \
            "0.0882985, 0.107367, 0.141882, 0.198413, 0.295719, 0.589047, 1.46753", \
            "0.148845, 0.177442, 0.233138, 0.326095, 0.468926, 0.715394, 1.48167" \
          );
        }
        cell_fall (vacap_delay_9x12) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
          index_2 ("0.0005, 0.000888725, 0.00127745, 0.0022706, 0.00326375, 0.00580116, 0.00833856, 0.0148214, 0.0213042, 0.0378671, 0.05443, 0.139063");
          values ( \
            "0.0159599, 0.0183485, 0.0206479, 0.0263144, 0.03181, 0.0455976, 0.0592695, 0.094049, 0.128767, 0.217412, 0.306031, 0.758822", \
            "0.0199139, 0.0222715, 0.0245949, 0.0303428, 0.035928, 0.049871, 0.0636055, 0.0984686, 0.133212, 0.221901, 0.31054, 0.763349", \
            "0.0261599, 0.029809, 0.0330341, 0.0401187, 0.0460468, 0.0600618, 0.073866, 0.108816, 0.143625, 0.232364, 0.32099, 0.773819", \
            "0.0328629, 0.0384499, 0.043384, 0.0542074, 0.0633268, 0.0824201, 0.0980609, 0.13316, 0.167971, 0.256695, 0.345348, 0.798148", \
            "0.0358611, 0.0445321, 0.0522342, 0.0690559, 0.083185, 0.112679, 0.136642, 0.185494, 0.224841, 0.313645, 0.402187, 0.854448", \
            "0.0318641, 0.0431244, 0.0531454, 0.0750692, 0.0935038, 0.131949, 0.163192, 0.226498, 0.277205, 0.379819, 0.468243, 0.920191", \
            "0.0244145, 0.037782, 0.0496567, 0.0756492, 0.0976373, 0.143462, 0.180681, 0.256114, 0.316328, 0.437548, 0.534698, 0.986098", \
            "0.000880592, 0.0179977, 0.0332219, 0.0667011, 0.0951521, 0.154605, 0.203087, 0.30142, 0.379814, 0.536878, 0.661663, 1.13869", \
            "-0.0274923, -0.00742562, 0.0105479, 0.0499902, 0.0835576, 0.15397, 0.211591, 0.328701, 0.422126, 0.60906, 0.75716, 1.29225" \
          );
        }
        fall_transition (vacap_delay_9x12) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
          index_2 ("0.0005, 0.000888725, 0.00127745, 0.0022706, 0.00326375, 0.00580116, 0.00833856, 0.0148214, 0.0213042, 0.0378671, 0.05443, 0.139063");
          values ( \
            "0.0103914, 0.0131904, 0.0160036, 0.0231432, 0.0302742, 0.0484064, 0.0666194, 0.112984, 0.159376, 0.27784, 0.396307, 1.0018", \
            "0.0113213, 0.0137242, 0.0162106, 0.0231228, 0.0302719, 0.0484687, 0.0666226, 0.112972, 0.15939, 0.277864, 0.396305, 1.00184", \
            "0.0166781, 0.019467, 0.0219973, 0.0271506, 0.0328927, 0.0491654, 0.0666358, 0.112971, 0.159394, 0.277851, 0.396375, 1.00178", \
            "0.0264826, 0.0301425, 0.0334223, 0.0408146, 0.0472919, 0.0613961, 0.075275, 0.115633, 0.15978, 0.277904, 0.396396, 1.00177", \
            "0.0444939, 0.0501439, 0.0550011, 0.0657061, 0.0746897, 0.0937844, 0.110034, 0.145282, 0.180546, 0.283833, 0.396963, 1.00186", \
            "0.0614128, 0.0686751, 0.0751778, 0.0889874, 0.100502, 0.124551, 0.144378, 0.18638, 0.222255, 0.311419, 0.412662, 1.00198", \
            "0.0763564, 0.0850819, 0.0927023, 0.10919, 0.122948, 0.151292, 0.174452, 0.222559, 0.26275, 0.350861, 0.442133, 1.00235", \
            "0.106962, 0.118366, 0.128097, 0.149539, 0.167502, 0.204429, 0.234272, 0.294881, 0.344315, 0.448007, 0.536334, 1.03189", \
            "0.135081, 0.14809, 0.159864, 0.185092, 0.206349, 0.25037, 0.285871, 0.357664, 0.41536, 0.534214, 0.633233, 1.09431" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise (vacap_delay_7x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00127745, 0.00326375, 0.00833856, 0.0213042, 0.05443, 0.139063");
          values ( \
            "0.0282518, 0.0344523, 0.0496933, 0.0875671, 0.183323, 0.427281, 1.05017", \
            "0.0335759, 0.0398266, 0.0552166, 0.0932904, 0.189188, 0.433231, 1.05616", \
            "0.047211, 0.0533238, 0.0686092, 0.10681, 0.202916, 0.447098, 1.07012", \
            "0.074248, 0.0829558, 0.100791, 0.138766, 0.234895, 0.479253, 1.10239", \
            "0.118384, 0.132293, 0.160508, 0.212036, 0.309482, 0.553685, 1.17693", \
            "0.191434, 0.213284, 0.258431, 0.34085, 0.47805, 0.726431, 1.34922", \
            "0.319158, 0.352098, 0.421678, 0.552248, 0.771938, 1.1185, 1.74803" \
          );
        }
        rise_transition (vacap_delay_7x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00127745, 0.00326375, 0.00833856, 0.0213042, 0.05443, 0.139063");
          values ( \
            "0.0206551, 0.0288789, 0.049838, 0.103161, 0.239342, 0.586986, 1.47494", \
            "0.0206627, 0.0289163, 0.0498335, 0.103198, 0.239349, 0.586993, 1.47488", \
            "0.0228207, 0.0300168, 0.0498745, 0.103201, 0.239366, 0.587019, 1.47494", \
            "0.0349874, 0.0419912, 0.0575558, 0.104449, 0.239372, 0.586987, 1.47496", \
            "0.0575613, 0.0681148, 0.0884997, 0.127455, 0.243515, 0.587006, 1.47496", \
            "0.0955819, 0.112983, 0.145438, 0.200728, 0.299111, 0.59557, 1.4749", \
            "0.156809, 0.184957, 0.238957, 0.329782, 0.471518, 0.719284, 1.48851" \
          );
        }
        cell_fall (vacap_delay_9x11) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
          index_2 ("0.0005, 0.000888725, 0.00127745, 0.0022706, 0.00326375, 0.00580116, 0.00833856, 0.0148214, 0.0213042, 0.05443, 0.139063");
          values ( \
            "0.0195016, 0.0218229, 0.0240655, 0.0296375, 0.0350738, 0.0488069, 0.0624484, 0.0972043, 0.131917, 0.30917, 0.761946", \
            "0.0233182, 0.0256794, 0.0279668, 0.0336276, 0.0391557, 0.0530006, 0.0667012, 0.10154, 0.136278, 0.31358, 0.766375", \
            "0.0299527, 0.0329125, 0.0356681, 0.0420732, 0.0478657, 0.0618837, 0.0756919, 0.110679, 0.145519, 0.322951, 0.775791", \
            "0.0386386, 0.0430467, 0.0470184, 0.0558708, 0.0635789, 0.0805995, 0.0957258, 0.131285, 0.166296, 0.344073, 0.797122", \
            "0.0451875, 0.0523246, 0.0587039, 0.0727428, 0.0846644, 0.109665, 0.130353, 0.17437, 0.212793, 0.392152, 0.84589", \
            "0.0437451, 0.0533772, 0.0620063, 0.0808811, 0.0967869, 0.129909, 0.156786, 0.211905, 0.257323, 0.446988, 0.901589", \
            "0.0378659, 0.0496691, 0.0601933, 0.0831845, 0.102519, 0.142595, 0.175018, 0.240628, 0.293408, 0.500626, 0.956912", \
            "0.0163777, 0.0322715, 0.0464017, 0.0772417, 0.103125, 0.156667, 0.199791, 0.286456, 0.355074, 0.606575, 1.08384", \
            "-0.0102185, 0.00880829, 0.0258102, 0.0629064, 0.0941147, 0.158784, 0.210941, 0.315388, 0.397877, 0.693187, 1.20936" \
          );
        }
        fall_transition (vacap_delay_9x11) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
          index_2 ("0.0005, 0.000888725, 0.00127745, 0.0022706, 0.00326375, 0.00580116, 0.00833856, 0.0148214, 0.0213042, 0.05443, 0.139063");
          values ( \
            "0.0104186, 0.0132155, 0.016008, 0.0231459, 0.0302604, 0.0484552, 0.0666184, 0.112973, 0.159376, 0.39637, 1.00179", \
            "0.0106923, 0.0133289, 0.0160572, 0.0231203, 0.0302449, 0.0484672, 0.0665754, 0.112975, 0.159334, 0.39631, 1.00187", \
            "0.0142711, 0.0167249, 0.0191155, 0.0251609, 0.0316237, 0.0488831, 0.0666451, 0.112951, 0.159366, 0.396375, 1.00189", \
            "0.0226258, 0.0254468, 0.0281295, 0.0345892, 0.0407442, 0.0559344, 0.0716091, 0.11472, 0.159792, 0.396333, 1.00189", \
            "0.0394725, 0.0433559, 0.0469494, 0.0550784, 0.0624677, 0.0793232, 0.0948755, 0.132929, 0.172243, 0.397202, 1.00194", \
            "0.0563247, 0.0611991, 0.0655713, 0.0756352, 0.0845357, 0.104137, 0.121448, 0.161337, 0.199353, 0.406873, 1.00191", \
            "0.0719467, 0.0773481, 0.0825533, 0.094125, 0.104382, 0.126648, 0.145911, 0.188802, 0.227835, 0.42488, 1.00286", \
            "0.104874, 0.111436, 0.117668, 0.13222, 0.144951, 0.172745, 0.196393, 0.246823, 0.290404, 0.486732, 1.02207", \
            "0.134674, 0.141882, 0.149148, 0.166113, 0.181091, 0.213643, 0.240986, 0.298907, 0.347594, 0.553731, 1.06004" \
          );
        }
      }
    }
  }
