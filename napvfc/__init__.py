"""napvfc design scripts"""
