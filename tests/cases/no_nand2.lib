/* Three cells without an inverter or a two-input gate */
library (case_no_nand2) {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1.0;
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    default_max_transition : 1.5;

    lu_table_template (delay_3x3) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.1, 1.0");
        index_2 ("0.0005, 0.005, 0.05");
    }

    cell (case_nand3) {
        area : 5.0;
        pin (A) {
            direction : input;
            capacitance : 0.002;
        }
        pin (B) {
            direction : input;
            capacitance : 0.002;
        }
        pin (C) {
            direction : input;
            capacitance : 0.002;
        }
        pin (Y) {
            direction : output;
            function : "!(A&B&C)";
            max_capacitance : 0.1;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                when : "B&C";
                cell_rise (delay_3x3) { values ("0.0240, 0.0780, 0.6180", "0.0510, 0.1050, 0.6450", "0.3210, 0.3750, 0.9150"); }
                cell_fall (delay_3x3) { values ("0.0232, 0.0773, 0.6173", "0.0435, 0.0975, 0.6375", "0.2460, 0.3000, 0.8400"); }
                rise_transition (delay_3x3) { values ("0.0405, 0.0945, 0.6345", "0.0810, 0.1350, 0.6750", "0.4860, 0.5400, 1.0800"); }
                fall_transition (delay_3x3) { values ("0.0390, 0.0930, 0.6330", "0.0660, 0.1200, 0.6600", "0.3360, 0.3900, 0.9300"); }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                when : "A&C";
                cell_rise (delay_3x3) { values ("0.0240, 0.0780, 0.6180", "0.0510, 0.1050, 0.6450", "0.3210, 0.3750, 0.9150"); }
                cell_fall (delay_3x3) { values ("0.0232, 0.0773, 0.6173", "0.0435, 0.0975, 0.6375", "0.2460, 0.3000, 0.8400"); }
                rise_transition (delay_3x3) { values ("0.0405, 0.0945, 0.6345", "0.0810, 0.1350, 0.6750", "0.4860, 0.5400, 1.0800"); }
                fall_transition (delay_3x3) { values ("0.0390, 0.0930, 0.6330", "0.0660, 0.1200, 0.6600", "0.3360, 0.3900, 0.9300"); }
            }
            timing () {
                related_pin : "C";
                timing_sense : negative_unate;
                timing_type : combinational;
                when : "A&B";
                cell_rise (delay_3x3) { values ("0.0240, 0.0780, 0.6180", "0.0510, 0.1050, 0.6450", "0.3210, 0.3750, 0.9150"); }
                cell_fall (delay_3x3) { values ("0.0232, 0.0773, 0.6173", "0.0435, 0.0975, 0.6375", "0.2460, 0.3000, 0.8400"); }
                rise_transition (delay_3x3) { values ("0.0405, 0.0945, 0.6345", "0.0810, 0.1350, 0.6750", "0.4860, 0.5400, 1.0800"); }
                fall_transition (delay_3x3) { values ("0.0390, 0.0930, 0.6330", "0.0660, 0.1200, 0.6600", "0.3360, 0.3900, 0.9300"); }
            }
        }
    }

    cell (case_nand4) {
        area : 6.0;
        pin (A) {
            direction : input;
            capacitance : 0.002;
        }
        pin (B) {
            direction : input;
            capacitance : 0.002;
        }
        pin (C) {
            direction : input;
            capacitance : 0.002;
        }
        pin (D) {
            direction : input;
            capacitance : 0.002;
        }
        pin (Y) {
            direction : output;
            function : "!(A&B&C&D)";
            max_capacitance : 0.1;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                when : "B&C&D";
                cell_rise (delay_3x3) { values ("0.0320, 0.1040, 0.8240", "0.0680, 0.1400, 0.8600", "0.4280, 0.5000, 1.2200"); }
                cell_fall (delay_3x3) { values ("0.0310, 0.1030, 0.8230", "0.0580, 0.1300, 0.8500", "0.3280, 0.4000, 1.1200"); }
                rise_transition (delay_3x3) { values ("0.0540, 0.1260, 0.8460", "0.1080, 0.1800, 0.9000", "0.6480, 0.7200, 1.4400"); }
                fall_transition (delay_3x3) { values ("0.0520, 0.1240, 0.8440", "0.0880, 0.1600, 0.8800", "0.4480, 0.5200, 1.2400"); }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                when : "A&C&D";
                cell_rise (delay_3x3) { values ("0.0320, 0.1040, 0.8240", "0.0680, 0.1400, 0.8600", "0.4280, 0.5000, 1.2200"); }
                cell_fall (delay_3x3) { values ("0.0310, 0.1030, 0.8230", "0.0580, 0.1300, 0.8500", "0.3280, 0.4000, 1.1200"); }
                rise_transition (delay_3x3) { values ("0.0540, 0.1260, 0.8460", "0.1080, 0.1800, 0.9000", "0.6480, 0.7200, 1.4400"); }
                fall_transition (delay_3x3) { values ("0.0520, 0.1240, 0.8440", "0.0880, 0.1600, 0.8800", "0.4480, 0.5200, 1.2400"); }
            }
            timing () {
                related_pin : "C";
                timing_sense : negative_unate;
                timing_type : combinational;
                when : "A&B&D";
                cell_rise (delay_3x3) { values ("0.0320, 0.1040, 0.8240", "0.0680, 0.1400, 0.8600", "0.4280, 0.5000, 1.2200"); }
                cell_fall (delay_3x3) { values ("0.0310, 0.1030, 0.8230", "0.0580, 0.1300, 0.8500", "0.3280, 0.4000, 1.1200"); }
                rise_transition (delay_3x3) { values ("0.0540, 0.1260, 0.8460", "0.1080, 0.1800, 0.9000", "0.6480, 0.7200, 1.4400"); }
                fall_transition (delay_3x3) { values ("0.0520, 0.1240, 0.8440", "0.0880, 0.1600, 0.8800", "0.4480, 0.5200, 1.2400"); }
            }
            timing () {
                related_pin : "D";
                timing_sense : negative_unate;
                timing_type : combinational;
                when : "A&B&C";
                cell_rise (delay_3x3) { values ("0.0320, 0.1040, 0.8240", "0.0680, 0.1400, 0.8600", "0.4280, 0.5000, 1.2200"); }
                cell_fall (delay_3x3) { values ("0.0310, 0.1030, 0.8230", "0.0580, 0.1300, 0.8500", "0.3280, 0.4000, 1.1200"); }
                rise_transition (delay_3x3) { values ("0.0540, 0.1260, 0.8460", "0.1080, 0.1800, 0.9000", "0.6480, 0.7200, 1.4400"); }
                fall_transition (delay_3x3) { values ("0.0520, 0.1240, 0.8440", "0.0880, 0.1600, 0.8800", "0.4480, 0.5200, 1.2400"); }
            }
        }
    }

    cell (case_nor3) {
        area : 5.0;
        pin (A) {
            direction : input;
            capacitance : 0.002;
        }
        pin (B) {
            direction : input;
            capacitance : 0.002;
        }
        pin (C) {
            direction : input;
            capacitance : 0.002;
        }
        pin (Y) {
            direction : output;
            function : "!(A|B|C)";
            max_capacitance : 0.1;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                when : "!B&!C";
                cell_rise (delay_3x3) { values ("0.0288, 0.0936, 0.7416", "0.0612, 0.1260, 0.7740", "0.3852, 0.4500, 1.0980"); }
                cell_fall (delay_3x3) { values ("0.0279, 0.0927, 0.7407", "0.0522, 0.1170, 0.7650", "0.2952, 0.3600, 1.0080"); }
                rise_transition (delay_3x3) { values ("0.0486, 0.1134, 0.7614", "0.0972, 0.1620, 0.8100", "0.5832, 0.6480, 1.2960"); }
                fall_transition (delay_3x3) { values ("0.0468, 0.1116, 0.7596", "0.0792, 0.1440, 0.7920", "0.4032, 0.4680, 1.1160"); }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                when : "!A&!C";
                cell_rise (delay_3x3) { values ("0.0288, 0.0936, 0.7416", "0.0612, 0.1260, 0.7740", "0.3852, 0.4500, 1.0980"); }
                cell_fall (delay_3x3) { values ("0.0279, 0.0927, 0.7407", "0.0522, 0.1170, 0.7650", "0.2952, 0.3600, 1.0080"); }
                rise_transition (delay_3x3) { values ("0.0486, 0.1134, 0.7614", "0.0972, 0.1620, 0.8100", "0.5832, 0.6480, 1.2960"); }
                fall_transition (delay_3x3) { values ("0.0468, 0.1116, 0.7596", "0.0792, 0.1440, 0.7920", "0.4032, 0.4680, 1.1160"); }
            }
            timing () {
                related_pin : "C";
                timing_sense : negative_unate;
                timing_type : combinational;
                when : "!A&!B";
                cell_rise (delay_3x3) { values ("0.0288, 0.0936, 0.7416", "0.0612, 0.1260, 0.7740", "0.3852, 0.4500, 1.0980"); }
                cell_fall (delay_3x3) { values ("0.0279, 0.0927, 0.7407", "0.0522, 0.1170, 0.7650", "0.2952, 0.3600, 1.0080"); }
                rise_transition (delay_3x3) { values ("0.0486, 0.1134, 0.7614", "0.0972, 0.1620, 0.8100", "0.5832, 0.6480, 1.2960"); }
                fall_transition (delay_3x3) { values ("0.0468, 0.1116, 0.7596", "0.0792, 0.1440, 0.7920", "0.4032, 0.4680, 1.1160"); }
            }
        }
    }
}
