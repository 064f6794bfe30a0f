// Matched output stage, kept as its own module so that synthesis maps every copy alike
(* keep_hierarchy *)
module fogtick_ctrl_match #(
  parameter bit INVERT = 1'b0
) (
  input  logic enable,
  input  logic a,
  input  logic b,
  output logic y,
  output logic y_n
);

  logic differ;

  assign differ = a ^ b ^ INVERT;
  assign y      = enable & differ;
  assign y_n    = ~(enable & differ);

endmodule
