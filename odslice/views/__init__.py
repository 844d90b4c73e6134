"""views: what a user of the library reads: LEF, Verilog, datasheets and the README's generated tables."""
