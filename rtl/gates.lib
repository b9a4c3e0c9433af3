/* Our own 5 V gates (xschem/inv, nand2, nor2, dffr) for Yosys mapping: functions and rough areas only, no timing */
library (cicada_gates) {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1uA";
    capacitive_load_unit (1, pf);

    /* areas in um2, rough sizes of the drawn 5 V gates */
    cell (inv) {
        area : 12;
        pin (A) { direction : input; }
        pin (Y) { direction : output; function : "!A"; }
    }

    cell (nand2) {
        area : 18;
        pin (A) { direction : input; }
        pin (B) { direction : input; }
        pin (Y) { direction : output; function : "!(A&B)"; }
    }

    cell (nor2) {
        area : 20;
        pin (A) { direction : input; }
        pin (B) { direction : input; }
        pin (Y) { direction : output; function : "!(A|B)"; }
    }

    /* reset active low, Q low while RN is low */
    cell (dffr) {
        area : 110;
        ff (IQ, IQN) {
            next_state : "D";
            clocked_on : "CLK";
            clear : "!RN";
        }
        pin (D) { direction : input; }
        pin (CLK) { direction : input; clock : true; }
        pin (RN) { direction : input; }
        pin (Q) { direction : output; function : "IQ"; }
    }
}
