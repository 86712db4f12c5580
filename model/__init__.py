"""Error model of apace-quad"""
