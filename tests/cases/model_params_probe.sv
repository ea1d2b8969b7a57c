// -----------------------------------------------------------------------------
// model_params_probe.sv   prints parameters read through tx_params
// -----------------------------------------------------------------------------
module model_params_probe;
  string name;
  initial begin
    if (!$value$plusargs("name=%s", name)) name = "vdd";
    $display("value %s %0d %.9e %.9e", name, tx_params::size(name), tx_params::get(name),
             tx_params::get_at(name, tx_params::size(name) - 1));
    $finish;
  end
endmodule
