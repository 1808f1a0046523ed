# DCVSL expressions that failed before, each built by tests/test_dcvsl_cases.py and run through
# signoff's drc and lvs. A case that still fails stays here and is listed in signoff/pending as
# miss:dcvsl_cases:NAME with its reason.

[[case]]
name = "shared_nb_and_a"
pdn = "!B&A"
trees = "shared"
failed = "kit DRC Act.c, Gat.f and Cnt.j near (3.6, 2.1), and LVS with 5 NMOS in the layout against 4, because GatPoly was routed across the widened last NMOS strip"

[[case]]
name = "dual_redundant"
pdn = "(!C&(C|A)&(B|!B|A))"
trees = "dual"
failed = "the router left nets colliding after 20 rounds at every spare width"

[[case]]
name = "shared_repeated"
pdn = "((C|C|C)|(A&B)|(C|!A|!A))"
trees = "shared"
failed = "the router left nets colliding after 20 rounds at every spare width"

[[case]]
name = "shared_mux"
pdn = "A&B|!A&C"
trees = "shared"
failed = "LVS with 11 NMOS in the layout against 10 (the kit DRC passed), mended by the same change as shared_nb_and_a"
