"""Spolt's real-number model: spolt.sv, its testbench tb_spolt.sv and their runner run_model."""
