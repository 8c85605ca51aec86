// a small valid netlist for make block: a dual-rail C2 pair and an inverter
module small (a_t, a_f, b_t, b_f, q_t, q_f, ack);
  input a_t, a_f, b_t, b_f; output q_t, q_f, ack;
  ovtac_hv__c2_1 u0 (.A(a_t), .B(b_t), .Q(q_t));
  ovtac_hv__c2_1 u1 (.A(a_f), .B(b_f), .Q(q_f));
  ovtac_hv__or2_1 u2 (.A(q_t), .B(q_f), .X(ack));
endmodule
