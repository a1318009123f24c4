export DESIGN_NAME = sampler_full
include $(dir $(lastword $(MAKEFILE_LIST)))../sampler.mk
