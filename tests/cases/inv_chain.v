// Three kontakt_sc__inv_2 in a chain (tests/test_80_sta.py): in -> u1 -> u2 -> u3 -> out.
module inv_chain (in, out);
    input in;
    output out;
    wire n1, n2;
    kontakt_sc__inv_2 u1 (.A(in), .Y(n1));
    kontakt_sc__inv_2 u2 (.A(n1), .Y(n2));
    kontakt_sc__inv_2 u3 (.A(n2), .Y(out));
endmodule
