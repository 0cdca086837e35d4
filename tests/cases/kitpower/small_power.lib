/* ---------------------------------------------------------------------- */
/* small_power.lib: kit-shaped power tables of made-up cells              */
/* ---------------------------------------------------------------------- */
library ("small_power") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    capacitive_load_unit(1.0000000000, "pf");
    switching_power_split_model : "true";
    power_lut_template ("power_inputs_1") {
        variable_1 : "input_transition_time";
        index_1("1, 2, 3, 4, 5");
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    voltage_map("VGND", 0.0000000000);
    voltage_map("VPWR", 1.8000000000);

    /* Good cell: the CLK index is printed to six digits, Q's to seven */
    cell ("small_dff") {
        pin ("CLK") {
            direction : "input";
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0500000000, 0.1224740000, 0.5000000000, 1.5000000000");
                    values("0.0152000000, 0.0153000000, 0.0155000000, 0.0158000000, 0.0163000000");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0500000000, 0.1224740000, 0.5000000000, 1.5000000000");
                    values("0.0111000000, 0.0114000000, 0.0119000000, 0.0126000000, 0.0135000000");
                }
            }
            internal_power () {
                when : "D&Q";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0500000000, 0.1224740000, 0.5000000000, 1.5000000000");
                    values("0.0901000000, 0.0902000000, 0.0903000000, 0.0904000000, 0.0905000000");
                }
            }
        }
        pin ("D") {
            direction : "input";
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0500000000, 0.1224740000, 0.5000000000, 1.5000000000");
                    values("0.0061000000, 0.0062000000, 0.0063000000, 0.0064000000, 0.0065000000");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0500000000, 0.1224740000, 0.5000000000, 1.5000000000");
                    values("-0.0004000000, -0.0005000000, -0.0006000000, -0.0005000000, 0.0003000000");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0500000000, 0.1620583000");
                    values("0.0192000000, -0.0600000000, -0.2431000000", \
                        "0.0197000000, -0.0588000000, -0.2418000000", \
                        "0.0205000000, -0.0571000000, -0.2402000000");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0500000000, 0.1620583000");
                    values("0.0208000000, 0.1020000000, 0.2829000000", \
                        "0.0213000000, 0.1034000000, 0.2841000000", \
                        "0.0219000000, 0.1047000000, 0.2856000000");
                }
            }
        }
    }

    /* CLK power only in named states */
    cell ("when_only_dff") {
        pin ("CLK") {
            direction : "input";
            internal_power () {
                when : "D&Q";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.1224740000, 1.5000000000");
                    values("0.0111000000, 0.0119000000, 0.0135000000");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0500000000, 0.1620583000");
                    values("0.0192000000, -0.0600000000, -0.2431000000", \
                        "0.0197000000, -0.0588000000, -0.2418000000", \
                        "0.0205000000, -0.0571000000, -0.2402000000");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0500000000, 0.1620583000");
                    values("0.0208000000, 0.1020000000, 0.2829000000", \
                        "0.0213000000, 0.1034000000, 0.2841000000", \
                        "0.0219000000, 0.1047000000, 0.2856000000");
                }
            }
        }
    }

    /* Q has no fall_power */
    cell ("no_fall_dff") {
        pin ("CLK") {
            direction : "input";
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.1224740000, 1.5000000000");
                    values("0.0111000000, 0.0119000000, 0.0135000000");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            internal_power () {
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0500000000, 0.1620583000");
                    values("0.0208000000, 0.1020000000, 0.2829000000", \
                        "0.0213000000, 0.1034000000, 0.2841000000", \
                        "0.0219000000, 0.1047000000, 0.2856000000");
                }
            }
        }
    }

    /* CLK index lacks the Q slew 0.1224745 ns */
    cell ("short_clock_dff") {
        pin ("CLK") {
            direction : "input";
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.0111000000, 0.0126000000, 0.0135000000");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0500000000, 0.1620583000");
                    values("0.0192000000, -0.0600000000, -0.2431000000", \
                        "0.0197000000, -0.0588000000, -0.2418000000", \
                        "0.0205000000, -0.0571000000, -0.2402000000");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0500000000, 0.1620583000");
                    values("0.0208000000, 0.1020000000, 0.2829000000", \
                        "0.0213000000, 0.1034000000, 0.2841000000", \
                        "0.0219000000, 0.1047000000, 0.2856000000");
                }
            }
        }
    }

    /* Q fall_power on another load index */
    cell ("uneven_dff") {
        pin ("CLK") {
            direction : "input";
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.1224740000, 1.5000000000");
                    values("0.0111000000, 0.0119000000, 0.0135000000");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0600000000, 0.1620583000");
                    values("0.0192000000, -0.0600000000, -0.2431000000", \
                        "0.0197000000, -0.0588000000, -0.2418000000", \
                        "0.0205000000, -0.0571000000, -0.2402000000");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0500000000, 0.1620583000");
                    values("0.0208000000, 0.1020000000, 0.2829000000", \
                        "0.0213000000, 0.1034000000, 0.2841000000", \
                        "0.0219000000, 0.1047000000, 0.2856000000");
                }
            }
        }
    }

    /* A CLK condition that turns on SE, which a Q event leaves open */
    cell ("open_when_dff") {
        pin ("CLK") {
            direction : "input";
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.1224740000, 1.5000000000");
                    values("0.0152000000, 0.0155000000, 0.0163000000");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.1224740000, 1.5000000000");
                    values("0.0111000000, 0.0119000000, 0.0135000000");
                }
            }
            internal_power () {
                when : "SE&D";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.1224740000, 1.5000000000");
                    values("0.0901000000, 0.0903000000, 0.0905000000");
                }
            }
        }
        pin ("D") {
            direction : "input";
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.1224740000, 1.5000000000");
                    values("0.0081000000, 0.0083000000, 0.0085000000");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.1224740000, 1.5000000000");
                    values("0.0021000000, 0.0023000000, 0.0025000000");
                }
            }
        }
        pin ("SE") {
            direction : "input";
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.1224740000, 1.5000000000");
                    values("0.0081000000, 0.0083000000, 0.0085000000");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.1224740000, 1.5000000000");
                    values("0.0021000000, 0.0023000000, 0.0025000000");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0500000000, 0.1620583000");
                    values("0.0192000000, -0.0600000000, -0.2431000000", \
                        "0.0197000000, -0.0588000000, -0.2418000000", \
                        "0.0205000000, -0.0571000000, -0.2402000000");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0500000000, 0.1620583000");
                    values("0.0208000000, 0.1020000000, 0.2829000000", \
                        "0.0213000000, 0.1034000000, 0.2841000000", \
                        "0.0219000000, 0.1047000000, 0.2856000000");
                }
            }
        }
    }

    /* Two CLK conditions that hold in the Q rise event (D=1, Q=0) */
    cell ("double_when_dff") {
        pin ("CLK") {
            direction : "input";
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.1224740000, 1.5000000000");
                    values("0.0152000000, 0.0155000000, 0.0163000000");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.1224740000, 1.5000000000");
                    values("0.0111000000, 0.0119000000, 0.0135000000");
                }
            }
            internal_power () {
                when : "D";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.1224740000, 1.5000000000");
                    values("0.0901000000, 0.0903000000, 0.0905000000");
                }
            }
            internal_power () {
                when : "!Q";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.1224740000, 1.5000000000");
                    values("0.0801000000, 0.0803000000, 0.0805000000");
                }
            }
        }
        pin ("D") {
            direction : "input";
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.1224740000, 1.5000000000");
                    values("0.0081000000, 0.0083000000, 0.0085000000");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.1224740000, 1.5000000000");
                    values("0.0021000000, 0.0023000000, 0.0025000000");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0500000000, 0.1620583000");
                    values("0.0192000000, -0.0600000000, -0.2431000000", \
                        "0.0197000000, -0.0588000000, -0.2418000000", \
                        "0.0205000000, -0.0571000000, -0.2402000000");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0500000000, 0.1620583000");
                    values("0.0208000000, 0.1020000000, 0.2829000000", \
                        "0.0213000000, 0.1034000000, 0.2841000000", \
                        "0.0219000000, 0.1047000000, 0.2856000000");
                }
            }
        }
    }

    /* CLK rise_power with two values on a three-point index */
    cell ("garbled_dff") {
        pin ("CLK") {
            direction : "input";
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.1224740000, 1.5000000000");
                    values("0.0152000000, 0.0155000000, 0.0163000000");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.1224740000, 1.5000000000");
                    values("0.0111000000, 0.0119000000");
                }
            }
        }
        pin ("D") {
            direction : "input";
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.1224740000, 1.5000000000");
                    values("0.0081000000, 0.0083000000, 0.0085000000");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.1224740000, 1.5000000000");
                    values("0.0021000000, 0.0023000000, 0.0025000000");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0500000000, 0.1620583000");
                    values("0.0192000000, -0.0600000000, -0.2431000000", \
                        "0.0197000000, -0.0588000000, -0.2418000000", \
                        "0.0205000000, -0.0571000000, -0.2402000000");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0500000000, 0.1620583000");
                    values("0.0208000000, 0.1020000000, 0.2829000000", \
                        "0.0213000000, 0.1034000000, 0.2841000000", \
                        "0.0219000000, 0.1047000000, 0.2856000000");
                }
            }
        }
    }

    /* Latch: Q follows D while GATE is high */
    cell ("small_dlx") {
        pin ("D") {
            direction : "input";
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.1224740000, 1.5000000000");
                    values("0.0081000000, 0.0083000000, 0.0085000000");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.1224740000, 1.5000000000");
                    values("0.0021000000, 0.0023000000, 0.0025000000");
                }
            }
        }
        pin ("GATE") {
            direction : "input";
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.1224740000, 1.5000000000");
                    values("0.0172000000, 0.0170000000, 0.0181000000");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.1224740000, 1.5000000000");
                    values("0.0099000000, 0.0097000000, 0.0104000000");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0500000000, 0.1620583000");
                    values("0.0192000000, -0.0600000000, -0.2431000000", \
                        "0.0197000000, -0.0588000000, -0.2418000000", \
                        "0.0205000000, -0.0571000000, -0.2402000000");
                }
                related_pin : "GATE";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0500000000, 0.1620583000");
                    values("0.0208000000, 0.1020000000, 0.2829000000", \
                        "0.0213000000, 0.1034000000, 0.2841000000", \
                        "0.0219000000, 0.1047000000, 0.2856000000");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0500000000, 0.1620583000");
                    values("0.0182000000, -0.0610000000, -0.2441000000", \
                        "0.0187000000, -0.0598000000, -0.2428000000", \
                        "0.0195000000, -0.0581000000, -0.2412000000");
                }
                related_pin : "D";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0500000000, 0.1620583000");
                    values("0.0218000000, 0.1030000000, 0.2839000000", \
                        "0.0223000000, 0.1044000000, 0.2851000000", \
                        "0.0229000000, 0.1057000000, 0.2866000000");
                }
            }
        }
    }
}
