"""wharfrect: measurement and model code for the 915 MHz harvester"""
