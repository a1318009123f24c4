# a sign-off configuration without [library] cells, written by hand
[routed]
odb = "build/blocks/sampler_core/6_final.odb"
