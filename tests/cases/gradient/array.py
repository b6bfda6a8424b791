# two rows of the MIM array, as a layout script holds them
UNIT = 22
ARRAY = [
    [("s1p", "hap"), ("a_tp", "a_fp"), ("a_tp", "a_dp"), ("s1p", "hbp"),
     ("s1n", "han"), ("b_tn", "b_dn"), ("b_tn", "b_fn"), ("s1n", "hbn")],
    [("s1p", "hbp"), ("b_tp", "b_fp"), ("b_tp", "b_dp"), ("s1p", "hap"),
     ("s1n", "hbn"), ("a_tn", "a_dn"), ("a_tn", "a_fn"), ("s1n", "han")],
]
