"""trugate-mux channel model"""
