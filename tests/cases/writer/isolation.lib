library ("isolation_cases") {
    cell ("iso_or") {
        is_isolation_cell : "true";
        pin ("A") {
            direction : "input";
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : "true";
        }
        pin ("X") {
            direction : "output";
            function : "(A) | (SLEEP)";
        }
    }
    cell ("iso_postfix") {
        is_isolation_cell : "true";
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : "true";
        }
        pin ("A") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "A SLEEP'";
        }
    }
    cell ("iso_two_data") {
        is_isolation_cell : "true";
        pin ("A1") {
            direction : "input";
        }
        pin ("A2") {
            direction : "input";
        }
        pin ("SLEEP_B") {
            direction : "input";
            isolation_cell_enable_pin : "true";
        }
        pin ("X") {
            direction : "output";
            function : "(A1+A2)*SLEEP_B";
        }
    }
    cell ("iso_data_on_enable") {
        is_isolation_cell : "true";
        pin ("A") {
            direction : "input";
            isolation_cell_data_pin : "true";
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_data_pin : "true";
            isolation_cell_enable_pin : "true";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            isolation_cell_data_pin : "true";
        }
    }
    cell ("buffer_with_data_pin") {
        pin ("A") {
            direction : "input";
            isolation_cell_data_pin : "true";
        }
        pin ("X") {
            direction : "output";
            function : "A";
        }
    }
    cell ("iso_open_paren") {
        is_isolation_cell : "true";
        pin ("A") {
            direction : "input";
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : "true";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP";
        }
    }
    cell ("iso_odd_character") {
        is_isolation_cell : "true";
        pin ("A") {
            direction : "input";
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : "true";
        }
        pin ("X") {
            direction : "output";
            function : "A#SLEEP";
        }
    }
    cell ("iso_enable_unread") {
        is_isolation_cell : "true";
        pin ("A") {
            direction : "input";
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : "true";
        }
        pin ("X") {
            direction : "output";
            function : "A";
        }
    }
    cell ("iso_no_enable") {
        is_isolation_cell : "true";
        pin ("A") {
            direction : "input";
        }
        pin ("SLEEP") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A) | (SLEEP)";
        }
    }
    cell ("iso_two_enables") {
        is_isolation_cell : "true";
        pin ("A") {
            direction : "input";
            isolation_cell_enable_pin : "true";
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : "true";
        }
        pin ("X") {
            direction : "output";
            function : "(A) | (SLEEP)";
        }
    }
    cell ("iso_reads_stranger") {
        is_isolation_cell : "true";
        pin ("A") {
            direction : "input";
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : "true";
        }
        pin ("X") {
            direction : "output";
            function : "(A&B) | SLEEP";
        }
    }
    cell ("iso_reads_output") {
        is_isolation_cell : "true";
        pin ("A") {
            direction : "input";
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : "true";
        }
        pin ("X") {
            direction : "output";
            function : "(A&X) | SLEEP";
        }
    }
    cell ("iso_enable_only") {
        is_isolation_cell : "true";
        pin ("A") {
            direction : "input";
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : "true";
        }
        pin ("X") {
            direction : "output";
            function : "!SLEEP";
        }
    }
    cell ("iso_no_function") {
        is_isolation_cell : "true";
        pin ("A") {
            direction : "input";
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : "true";
        }
        pin ("X") {
            direction : "output";
        }
    }
    cell ("iso_flag_garbled") {
        is_isolation_cell : "yes";
        pin ("A") {
            direction : "input";
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : "true";
        }
        pin ("X") {
            direction : "output";
            function : "(A) | (SLEEP)";
        }
    }
    cell ("iso_enable_garbled") {
        is_isolation_cell : "true";
        pin ("A") {
            direction : "input";
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : "ture";
        }
        pin ("X") {
            direction : "output";
            function : "(A) | (SLEEP)";
        }
    }
}
