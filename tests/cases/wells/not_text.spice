‪敇敮慲整⁤祢渠汩慷瑴氮祡畯⹴敷汬⁳牦浯琠敨搠慲湷愠獤彭潣灭牡瑡牯‬湡⁤敲慭敤戠⁹楮睬瑡⁴慬潹瑵ਮ