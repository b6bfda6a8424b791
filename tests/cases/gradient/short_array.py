ARRAY = [
    [("s1p", "hap"), ("a_tp", "a_fp")],
    [("s1n", "han"), ("a_tn", "a_fn")],
]
