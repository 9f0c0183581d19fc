/* Library whose inverter arc names an unknown pin */
library (unknown_related_pin) {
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

    cell (case_inv) {
        area : 3.0;
        pin (A) {
            direction : input;
            capacitance : 0.002;
        }
        pin (Y) {
            direction : output;
            function : "!A";
            max_capacitance : 0.1;
            timing () {
                related_pin : "Z";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (delay_3x3) { values ("0.0160, 0.0520, 0.4120", "0.0340, 0.0700, 0.4300", "0.2140, 0.2500, 0.6100"); }
                cell_fall (delay_3x3) { values ("0.0155, 0.0515, 0.4115", "0.0290, 0.0650, 0.4250", "0.1640, 0.2000, 0.5600"); }
                rise_transition (delay_3x3) { values ("0.0270, 0.0630, 0.4230", "0.0540, 0.0900, 0.4500", "0.3240, 0.3600, 0.7200"); }
                fall_transition (delay_3x3) { values ("0.0260, 0.0620, 0.4220", "0.0440, 0.0800, 0.4400", "0.2240, 0.2600, 0.6200"); }
            }
        }
    }

    cell (case_nand2) {
        area : 4.0;
        pin (A) {
            direction : input;
            capacitance : 0.002;
        }
        pin (B) {
            direction : input;
            capacitance : 0.002;
        }
        pin (Y) {
            direction : output;
            function : "!(A&B)";
            max_capacitance : 0.1;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                when : "B";
                cell_rise (delay_3x3) { values ("0.0192, 0.0624, 0.4944", "0.0408, 0.0840, 0.5160", "0.2568, 0.3000, 0.7320"); }
                cell_fall (delay_3x3) { values ("0.0186, 0.0618, 0.4938", "0.0348, 0.0780, 0.5100", "0.1968, 0.2400, 0.6720"); }
                rise_transition (delay_3x3) { values ("0.0324, 0.0756, 0.5076", "0.0648, 0.1080, 0.5400", "0.3888, 0.4320, 0.8640"); }
                fall_transition (delay_3x3) { values ("0.0312, 0.0744, 0.5064", "0.0528, 0.0960, 0.5280", "0.2688, 0.3120, 0.7440"); }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                when : "A";
                cell_rise (delay_3x3) { values ("0.0192, 0.0624, 0.4944", "0.0408, 0.0840, 0.5160", "0.2568, 0.3000, 0.7320"); }
                cell_fall (delay_3x3) { values ("0.0186, 0.0618, 0.4938", "0.0348, 0.0780, 0.5100", "0.1968, 0.2400, 0.6720"); }
                rise_transition (delay_3x3) { values ("0.0324, 0.0756, 0.5076", "0.0648, 0.1080, 0.5400", "0.3888, 0.4320, 0.8640"); }
                fall_transition (delay_3x3) { values ("0.0312, 0.0744, 0.5064", "0.0528, 0.0960, 0.5280", "0.2688, 0.3120, 0.7440"); }
            }
        }
    }

    cell (case_nor2) {
        area : 4.0;
        pin (A) {
            direction : input;
            capacitance : 0.002;
        }
        pin (B) {
            direction : input;
            capacitance : 0.002;
        }
        pin (Y) {
            direction : output;
            function : "!(A|B)";
            max_capacitance : 0.1;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                when : "!B";
                cell_rise (delay_3x3) { values ("0.0224, 0.0728, 0.5768", "0.0476, 0.0980, 0.6020", "0.2996, 0.3500, 0.8540"); }
                cell_fall (delay_3x3) { values ("0.0217, 0.0721, 0.5761", "0.0406, 0.0910, 0.5950", "0.2296, 0.2800, 0.7840"); }
                rise_transition (delay_3x3) { values ("0.0378, 0.0882, 0.5922", "0.0756, 0.1260, 0.6300", "0.4536, 0.5040, 1.0080"); }
                fall_transition (delay_3x3) { values ("0.0364, 0.0868, 0.5908", "0.0616, 0.1120, 0.6160", "0.3136, 0.3640, 0.8680"); }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                when : "!A";
                cell_rise (delay_3x3) { values ("0.0224, 0.0728, 0.5768", "0.0476, 0.0980, 0.6020", "0.2996, 0.3500, 0.8540"); }
                cell_fall (delay_3x3) { values ("0.0217, 0.0721, 0.5761", "0.0406, 0.0910, 0.5950", "0.2296, 0.2800, 0.7840"); }
                rise_transition (delay_3x3) { values ("0.0378, 0.0882, 0.5922", "0.0756, 0.1260, 0.6300", "0.4536, 0.5040, 1.0080"); }
                fall_transition (delay_3x3) { values ("0.0364, 0.0868, 0.5908", "0.0616, 0.1120, 0.6160", "0.3136, 0.3640, 0.8680"); }
            }
        }
    }
}
