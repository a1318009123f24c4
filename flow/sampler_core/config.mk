export DESIGN_NAME = sampler_core
include $(dir $(lastword $(MAKEFILE_LIST)))../sampler.mk
