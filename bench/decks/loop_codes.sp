* Pump and resistor code lines held at the logic's levels for {icp_code} and {rs_code}

* pump code
Vic0 ic0 0 {floor(icp_code/1) % 2 ? vdd : 0}
Vic1 ic1 0 {floor(icp_code/2) % 2 ? vdd : 0}
Vic2 ic2 0 {floor(icp_code/4) % 2 ? vdd : 0}
Vic3 ic3 0 {floor(icp_code/8) % 2 ? vdd : 0}
Vic4 ic4 0 {floor(icp_code/16) % 2 ? vdd : 0}

* resistor code
Vrs0 rs0 0 {floor(rs_code/1) % 2 ? vdd : 0}
Vrs1 rs1 0 {floor(rs_code/2) % 2 ? vdd : 0}
