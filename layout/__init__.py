"""AURIM layout scripts"""
