library (two_cells) {
    capacitive_load_unit(1.0000000000, "pf");
    wire_load("Small") {
      capacitance : 1e-04;
      slope : 5;
      fanout_length( 1, 10);
    }
    wire_load("Large") {
      capacitance : 3e-04;
      slope : 20;
      fanout_length( 1, 40);
      fanout_length( 2, 60);
    }
    default_wire_load : "Small" ;
}
