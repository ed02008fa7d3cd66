"""Anquo clock-gated flip-flop cells for IHP SG13G2"""
