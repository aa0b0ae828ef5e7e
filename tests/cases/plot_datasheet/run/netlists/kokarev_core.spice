* stands in for the extracted core netlist that signoff writes
