/* two cells of a Liberty file, for the hit-load tests */
library ("test_cells") {
    cell ("sky130_fd_sc_hd__buf_2") {
        pin ("A") {
            capacitance : 0.0017270000;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
        }
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        pin ("A") {
            capacitance : 0.0023900000;
            direction : "input";
        }
        pin ("B") {
            capacitance : 0.0023600000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
        }
    }
}
