"""hodgmcsizer: fully differential gm-C filters on SKY130"""
